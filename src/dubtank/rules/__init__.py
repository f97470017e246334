def run_files(paths, judge, error, tag):
    """Judge each GDS and print a line per violation or pass and a summary; returns 1 if any failed or was unread.

    judge(path) returns the cell's name, its violations and the note printed on a pass, and raises error on a GDS
    that it cannot read.
    """
    passed = failed = unchecked = 0
    for path in paths:
        try:
            name, violations, note = judge(path)
        except error as problem:
            unchecked += 1
            print(f"FAIL {problem}")
            continue
        if violations:
            failed += 1
            for violation in violations:
                print(f"FAIL {name}: {violation}")
            continue
        passed += 1
        print(f"PASS {name}: {path} ({note})")

    print(f"{tag}: {passed} passed, {failed} failed, {unchecked} not checked")
    return 1 if failed or unchecked else 0
