import argparse
import re
import sys
from pathlib import Path

from loctapline import rtl

LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_*"


def verilator_lint(files, top, folder):
    """Warnings and errors of verilator --lint-only -Wall; the tool must exit 0 with none."""
    result = rtl.run([rtl.tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *files],
                     folder)
    text = result.stdout + result.stderr
    messages = [line for line in text.splitlines() if re.match(r"%(Warning|Error)", line)]
    if result.returncode != 0 and not messages:
        raise rtl.LogicError(f"verilator exited {result.returncode} with no message:\n{text[-2000:]}")
    return messages


def yosys_check(files, top, folder):
    """Latch cells and check problems after Yosys reads and after it synthesises.

    read_slang turns an incompletely assigned combinational process into a
    logic loop rather than a latch cell, so the problems of check count too.
    """
    folder = Path(folder).resolve()
    script = folder / "lint.ys"
    names = " ".join(str(Path(path).resolve()) for path in files)
    script.write_text(f"read_slang {names} --top {top}\n"
                      f"hierarchy -check -top {top}\n"
                      "proc\n"
                      f"select -count {LATCH_CELLS}\n"
                      "check\n"
                      f"synth -top {top}\n"
                      f"select -count {LATCH_CELLS}\n"
                      "check\n")
    result = rtl.run([rtl.tool("yosys"), "-s", script], folder)
    (folder / "yosys.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-15:])
        raise rtl.LogicError(f"yosys failed (exit {result.returncode}):\n{tail}")
    latches = [int(value) for value in re.findall(r"^(\d+) objects\.", result.stdout, re.M)]
    problems = [int(value) for value in
                re.findall(r"^Found and reported (\d+) problems\.", result.stdout, re.M)]
    # synth runs a check of its own, so there are at least two
    if len(latches) != 2 or len(problems) < 2:
        raise rtl.LogicError(f"yosys printed {len(latches)} latch counts and {len(problems)} "
                             "check results")
    return {"latches": max(latches), "yosys_problems": max(problems)}


def lint(files, top, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in files:
        if not Path(path).is_file():
            raise rtl.LogicError(f"{path} is missing")
    return {"verilator_messages": verilator_lint(files, top, folder),
            **yosys_check(files, top, folder)}


def main():
    parser = argparse.ArgumentParser(description="Verilator lint and Yosys latch check of the logic")
    parser.add_argument("files", nargs="*", help="sources, package first (default rtl/)")
    parser.add_argument("--top", default=rtl.TOP)
    parser.add_argument("--folder", default=None, help="run folder (default $SIGNOFF_DIR or build/runs/logic_lint)")
    args = parser.parse_args()
    folder = Path(args.folder) if args.folder else rtl.run_folder("logic_lint")
    try:
        files = [Path(path) for path in args.files] or rtl.sources()
        result = lint(files, args.top, folder)
    except rtl.LogicError as error:
        print(f"Error: logic lint: {error}", file=sys.stderr)
        return 1
    for message in result["verilator_messages"]:
        print(message)
    print(f"verilator_messages = {len(result['verilator_messages'])}")
    print(f"latches = {result['latches']}")
    print(f"yosys_problems = {result['yosys_problems']}")
    failed = result["verilator_messages"] or result["latches"] or result["yosys_problems"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
