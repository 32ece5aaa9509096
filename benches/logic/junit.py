"""Reading the results file (JUnit XML) that cocotb writes, for the logic bench.

cocotb_tools.runner does not raise when a case fails: it only writes the results file. The bench
therefore counts the file's own <testcase> elements:
    cases    = every <testcase> element in the file;
    failures = the cases holding a <failure> or an <error> element (a case that raised outside an
               assertion is an error, and counts as failed), or a <skipped> element (no case of the
               bench is meant to skip, so a skipped case did not run and is not a pass).
A missing file, one that is not XML, one without a <testsuites> or <testsuite> root, or one that
holds no <testcase> at all raises ResultsError: a bench that can't read its results has no figures.
"""

import xml.etree.ElementTree as ElementTree
from pathlib import Path


class ResultsError(Exception):
    """The results file is missing, unreadable or holds no cases."""


def read(path):
    """Return (cases, failures, rows) from a JUnit results file; rows = [(name, "pass"|"fail", why)]."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"results file {path} not found (the simulation did not finish)")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ResultsError(f"results file {path} is not readable XML: {error}") from error
    if root.tag not in ("testsuites", "testsuite"):
        raise ResultsError(f"results file {path}: root element <{root.tag}>, not <testsuites>")
    rows = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"results file {path}: a <testcase> without a name")
        bad = [child for child in case if child.tag in ("failure", "error", "skipped")]
        if bad:
            why = bad[0].tag + (": " + bad[0].get("message", "") if bad[0].get("message") else "")
            rows.append((name, "fail", why))
        else:
            rows.append((name, "pass", ""))
    if not rows:
        raise ResultsError(f"results file {path} holds no <testcase>")
    failures = sum(1 for _, verdict, _ in rows if verdict == "fail")
    return len(rows), failures, rows
