#!/usr/bin/env python3
# ==============================================================================
# decoder.py -- failure count of the trim decoder testbench
# ==============================================================================
import re
import sys

SUMMARY = re.compile(r"(\d+) passed, (\d+) failed")


class LogError(Exception):
    pass


def failures(lines, status):
    """Failures of a testbench log, checked against its lines and vvp's exit status."""
    summaries = [SUMMARY.fullmatch(line) for line in lines]
    summaries = [match for match in summaries if match]
    if len(summaries) != 1 or not SUMMARY.fullmatch(lines[-1]):
        raise LogError("the log does not end in one line 'N passed, M failed'")
    passed, failed = int(summaries[0][1]), int(summaries[0][2])
    if passed + failed == 0:
        raise LogError("the testbench ran no check")
    passes = sum(line.startswith("PASS ") for line in lines)
    fails = sum(line.startswith("FAIL ") for line in lines)
    if (passes, fails) != (passed, failed):
        raise LogError(f"the log holds {passes} PASS and {fails} FAIL lines "
                       f"under a summary of {passed} and {failed}")
    if (status != 0) != (failed > 0):
        raise LogError(f"vvp exited with {status} after {failed} failures")
    return failed


def main(arguments):
    if len(arguments) != 2:
        print("usage: decoder.py LOG VVP_STATUS", file=sys.stderr)
        return 2
    try:
        status = int(arguments[1])
        with open(arguments[0]) as handle:
            failed = failures(handle.read().splitlines(), status)
    except (OSError, ValueError, LogError) as error:
        print(f"decoder: {error}", file=sys.stderr)
        return 1
    print(f"failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
