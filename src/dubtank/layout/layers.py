import gdstk

# SG13G2 layer and datatype numbers
LAYERS = {
    "Activ": (1, 0),
    "Activ.nofill": (1, 23),
    "GatPoly": (5, 0),
    "GatPoly.nofill": (5, 23),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal1.nofill": (8, 23),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Metal2.nofill": (10, 23),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "nSD": (7, 0),
    "nSD.block": (7, 21),
    "IND": (27, 0),
    "IND.pin": (27, 2),
    "IND.text": (27, 25),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "Metal3.nofill": (30, 23),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "EmWind": (33, 0),
    "PWell.block": (46, 21),
    "DigiSub": (60, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Metal4.nofill": (50, 23),
    "TEXT": (63, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "Metal5.nofill": (67, 23),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopMetal1.pin": (126, 2),
    "TopMetal1.text": (126, 25),
    "TopMetal1.nofill": (126, 23),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    "TopMetal2.pin": (134, 2),
    "TopMetal2.text": (134, 25),
    "TopMetal2.nofill": (134, 23),
}


def label(layer, origin, text):
    """A text on a layer by name, at origin (x, y) in nm."""
    number, datatype = LAYERS[layer]
    return gdstk.Label(text, (round(origin[0]), round(origin[1])), layer=number, texttype=datatype)


def pin_box(metal, box, text):
    """A pin shape on the metal's pin layer over box (x0, y0, x1, y1) in nm, and its text at the centre."""
    number, datatype = LAYERS[f"{metal}.pin"]
    x0, y0, x1, y1 = box
    shape = gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)
    return [shape, label(f"{metal}.text", ((x0 + x1) / 2, (y0 + y1) / 2), text)]
