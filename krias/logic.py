"""Results of the krias_ctrl testbenches."""

import re
from dataclasses import dataclass

_SUMMARY = re.compile(r"^(\w+): (\d+) checks, (\d+) failures(?:, (\d+) unknown outputs)?$")
_PROGRESS = re.compile(r"^(\w+): [A-Za-z].*$")
_OUTPUTS = r"en_a=[01xz] en_b=[01xz] sel=[01xz]{4} selb=[01xz]{4}"
_FAIL = re.compile(rf"^FAIL at \d+ ns, .+: en=[01xz] trim=[01xz]{{4}} gives {_OUTPUTS}, expected {_OUTPUTS}$")
_UNKNOWN = re.compile(rf"^UNKNOWN at \d+ ns, .+: (\d+) outputs unknown, en=[01xz] trim=[01xz]{{4}} gives {_OUTPUTS}$")


class LogicError(ValueError):
    """Testbench output without a complete, readable result."""


@dataclass
class Result:
    checks: int
    failures: int
    unknown_outputs: int


def read_result(text, bench, reset=False):
    """Count one testbench run, cross-checking its summary line with its records."""
    summary = None
    fail_lines = 0
    unknown_records = 0
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if summary is not None:
            raise LogicError(f"{bench}: output after the summary line: {line!r}")

        # records of single checks
        if line.startswith("FAIL"):
            if not _FAIL.match(line):
                raise LogicError(f"{bench}: garbled failure line: {line!r}")
            fail_lines += 1
            continue
        if line.startswith("UNKNOWN"):
            match = _UNKNOWN.match(line)
            if not match or not reset:
                raise LogicError(f"{bench}: garbled unknown-output line: {line!r}")
            unknown_records += int(match.group(1))
            continue

        # summary, then progress
        match = _SUMMARY.match(line)
        if match:
            if match.group(1) != bench:
                raise LogicError(f"{bench}: summary of another testbench: {line!r}")
            if (match.group(4) is not None) != reset:
                raise LogicError(f"{bench}: summary without the expected counts: {line!r}")
            summary = Result(int(match.group(2)), int(match.group(3)), int(match.group(4) or 0))
            continue
        match = _PROGRESS.match(line)
        if match and match.group(1) == bench:
            continue
        raise LogicError(f"{bench}: unreadable line: {line!r}")

    # the summary must agree with the records above it
    if summary is None:
        raise LogicError(f"{bench}: no summary line, the run did not finish")
    if summary.checks == 0:
        raise LogicError(f"{bench}: no checks were made")
    if summary.failures != fail_lines:
        raise LogicError(f"{bench}: summary gives {summary.failures} failures, but {fail_lines} were printed")
    if summary.unknown_outputs != unknown_records:
        raise LogicError(f"{bench}: summary gives {summary.unknown_outputs} unknown outputs, "
                         f"but {unknown_records} were printed")
    return summary
