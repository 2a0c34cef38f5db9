"""The last line of `make test`: N passed, N failed.

Reads the steps file (a line 'NAME EXIT' a step) and pytest's JUnit XML.
pytest's cases count one by one: an expected failure (xfail) is a listed miss,
printed by name, and does not fail; a plain skip counts as failed, since
nothing may be skipped. Every other step counts as one. A missing or garbled
input is a failure. Exit 1 when anything failed.
"""
import sys
import xml.etree.ElementTree as ET


def pytest_counts(path):
    tree = ET.parse(path)
    passed = failed = 0
    misses = []
    for case in tree.iter("testcase"):
        name = f"{case.get('classname')}::{case.get('name')}"
        kinds = {child.tag: child for child in case}
        if "failure" in kinds or "error" in kinds:
            failed += 1
        elif "skipped" in kinds:
            if kinds["skipped"].get("type") == "pytest.xfail":
                misses.append(name)
                passed += 1
            else:
                print(f"skipped, counted as failed: {name}")
                failed += 1
        else:
            passed += 1
    if passed + failed == 0:
        raise ValueError("no test cases in the report")
    return passed, failed, misses


def main(steps_path, junit_path):
    passed = failed = 0
    try:
        steps = [line.split() for line in open(steps_path) if line.strip()]
    except OSError as exc:
        print(f"no steps file: {exc}")
        steps = []
    if not steps:
        failed += 1
    for fields in steps:
        if len(fields) != 2 or not fields[1].lstrip("-").isdigit():
            print(f"garbled step line: {' '.join(fields)}")
            failed += 1
            continue
        name, rc = fields[0], int(fields[1])
        if name == "pytest":
            try:
                p, f, misses = pytest_counts(junit_path)
            except (OSError, ET.ParseError, ValueError) as exc:
                print(f"pytest report unreadable: {exc}")
                failed += 1
                continue
            passed += p
            failed += f
            if rc != 0 and f == 0:
                print(f"pytest exited {rc} with no failed case")
                failed += 1
            for m in misses:
                print(f"listed miss (xfail): {m}")
        elif rc == 0:
            passed += 1
        else:
            print(f"step failed: {name} (exit {rc})")
            failed += 1
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
