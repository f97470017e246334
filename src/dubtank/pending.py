from pathlib import Path

PENDING = Path(__file__).resolve().parents[2] / "signoff" / "pending"


class PendingError(ValueError):
    pass


def read_pending(path=PENDING):
    """KEY and reason of every row; a row without a reason or a repeated key is an error."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PendingError(f"{path}: cannot read the pending list ({error})") from error
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or line[0].isspace():
            raise PendingError(f"{path}:{number}: a row needs a key at the start and a reason, reads {line!r}")
        if fields[0] in rows:
            raise PendingError(f"{path}:{number}: {fields[0]} is listed twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def judge(missed, known, pending, checks):
    """Problems with the pending list for an invariant's grid.

    missed maps the key of every miss to its figure, known holds every key of the grid and checks the key prefixes
    that the grid owns. A miss without a row is a problem, and so is a row for a key that passes or is not in the grid.
    """
    problems = [f"{key} is not listed in signoff/pending: {figure}"
                for key, figure in missed.items() if key not in pending]
    for key in pending:
        if not key.startswith(tuple(f"{check}:" for check in checks)):
            continue
        if key not in known:
            problems.append(f"{key} is listed in signoff/pending but is not in the grid")
        elif key not in missed:
            problems.append(f"{key} is listed in signoff/pending but now passes")
    return problems
