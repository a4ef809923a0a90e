import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coldstart import ColdstartError  # noqa: E402

RUN = ROOT / "build" / "signoff" / "startup_clock"
MEMBER = re.compile(r"(?m)^member = (.*)$")


def bench_log(run, bench, corner):
    """command.log of a bench's run at a corner: the folder named for the corner, or for the corner at the row's
    own supply (tt_vdd_0.05), and never a mismatch sample."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise ColdstartError(f"no {bench} runs in {folder}")
    found = [path for path in sorted(folder.iterdir())
             if path.is_dir() and (path.name == corner or re.fullmatch(rf"{re.escape(corner)}_vdd_[0-9.e+-]+",
                                                                       path.name))]
    if len(found) != 1:
        names = ", ".join(path.name for path in found) or "none"
        raise ColdstartError(f"{folder} holds {names} for {corner}, where exactly one run is read")
    log = found[0] / "command.log"
    if not log.is_file():
        raise ColdstartError(f"{log} is missing")
    return log


def member_of(log):
    printed = MEMBER.findall(Path(log).read_text(errors="replace"))
    if len(printed) != 1:
        raise ColdstartError(f"{log} prints the member {len(printed)} times, where it must print it once")
    text = printed[0].strip()
    if not re.fullmatch(r"\d+", text):
        raise ColdstartError(f"{log}: member {text!r} is not a whole number")
    return int(text)


def check(run, corner):
    clock = member_of(bench_log(run, "clock", corner))
    gain = member_of(bench_log(run, "gain", corner))
    if clock != gain:
        raise ColdstartError(f"at {corner} the clock bench selects member {clock} and the gain bench member {gain}")
    return clock


def main(argv=None):
    parser = argparse.ArgumentParser(description="The clock and gain benches of a signoff run select one member.")
    parser.add_argument("--run", default=str(RUN), help="signoff's run folder (build/signoff/startup_clock)")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    try:
        member = check(arguments.run, arguments.corner)
    except ColdstartError as error:
        print(f"same member: {error}", file=sys.stderr)
        return 1
    print(f"same member: both benches select member {member} at {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
