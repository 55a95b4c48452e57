import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PACKAGE = "rx_pkg.sv"
TOP = "rx_logic"
TIMESCALE = "1ps/1ps"


class LogicError(RuntimeError):
    pass


def sources(folder=RTL):
    """The logic's source files, the package first."""
    folder = Path(folder)
    package = folder / PACKAGE
    if not package.is_file():
        raise LogicError(f"{package} is missing")
    return [package] + sorted(path for path in folder.glob("*.sv") if path != package)


def run_folder(name):
    """signoff's run folder when there is one, else a folder under build/runs."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"])
    return ROOT / "build/runs" / name


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed or not on PATH")
    return path


# Every run here is bounded by its own counts (cycles, words, samples), and the sign-off bench's
# limit bounds the whole, so no run carries a limit in seconds that a loaded machine could trip.
def run(command, folder, log=None):
    """Run a tool in folder; its output is also written to folder/log when log is given."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                            text=True)
    if log is not None:
        (folder / log).write_text(result.stdout + result.stderr)
    return result


def checked(result, what):
    """Standard output of a run that exited 0; the tail of its output otherwise."""
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise LogicError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout


def icarus(top, files, folder, plusargs=()):
    """Compile with Icarus and run; the simulation's standard output."""
    folder = Path(folder)
    image = folder / f"{top}.vvp"
    checked(run([tool("iverilog"), "-g2012", "-o", image, "-s", top, *files], folder),
             f"iverilog of {top}")
    output = checked(run([tool("vvp"), "-n", image, *plusargs], folder), f"vvp of {top}")
    return output


def verilator(top, files, folder, timescale=TIMESCALE, flags=()):
    """Build a Verilator binary of a testbench; the path of the binary."""
    folder = Path(folder)
    build = folder / f"obj_{top}"
    command = [tool("verilator"), "--binary", "--timing", "-j", "2", "--timescale", timescale,
               "-Wno-fatal", "-Wno-lint", "-Wno-style", *flags, "--top-module", top, "-Mdir", build,
               "-o", top, *files]
    checked(run(command, folder, "verilator.log"), f"verilator build of {top}")
    binary = build / top
    if not binary.is_file():
        raise LogicError(f"verilator left no binary at {binary}")
    return binary


def execute(binary, folder, plusargs=(), log=None):
    return checked(run([binary, *plusargs], folder, log), f"{Path(binary).name}")


def figures(text, names):
    """Integer figures printed as 'name = value'; a missing or unknown one is an error."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match.group(1)] = match.group(2)
    values = {}
    for name in names:
        if name not in found:
            raise LogicError(f"{name} is missing from the simulation output")
        if not re.fullmatch(r"-?[0-9]+", found[name]):
            raise LogicError(f"{name} is not a number: {found[name]!r}")
        values[name] = int(found[name])
    return values


def package_constant(name, folder=RTL):
    """A sized decimal localparam of the package, such as CURSOR_TARGET."""
    path = Path(folder) / PACKAGE
    if not path.is_file():
        raise LogicError(f"{path} is missing")
    pattern = rf"localparam\b[^;=]*\b{re.escape(name)}\s*=\s*([^;]*);"
    matches = re.findall(pattern, path.read_text())
    if len(matches) != 1:
        raise LogicError(f"{PACKAGE} defines {name} {len(matches)} times, not once")
    value = re.fullmatch(r"\s*(?:\d+)?'s?d(\d+)\s*|\s*(\d+)\s*", matches[0])
    if not value:
        raise LogicError(f"{name} in {PACKAGE} is not a decimal number: {matches[0].strip()!r}")
    return int(value.group(1) or value.group(2))
