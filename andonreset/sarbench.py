import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/por_trim_sar.sv", "benches/logic/por_det_model.sv", "benches/logic/tb_por_trim_sar.sv")
FIGURES = ("failures", "cases", "reset_unknown_bits")
TIMEOUT = 600

CASE = re.compile(r"^case \S+ vdd_uv=\d+ expect=\d+ got=(\d+|x) trials=\S* (pass|FAIL): .+$")
RESULT = re.compile(r"^result ([a-z_]+) (\d+)$")


class BenchError(Exception):
    pass


def parse(text):
    # every line known, each figure once, counts agreeing with the lines, then "end"
    lines = text.splitlines()
    if not lines or lines[-1] != "end":
        raise BenchError("the bench output does not end with its end line")
    figures = {}
    cases = fails = 0
    for number, line in enumerate(lines[:-1], 1):
        case = CASE.match(line)
        result = RESULT.match(line)
        if case:
            cases += 1
            fails += case.group(2) == "FAIL"
        elif line.startswith("FAIL "):
            fails += 1
        elif result and result.group(1) in FIGURES and result.group(1) not in figures:
            figures[result.group(1)] = int(result.group(2))
        else:
            raise BenchError(f"line {number} not understood: {line!r}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError("no figure " + ", ".join(missing))
    if figures["cases"] != cases:
        raise BenchError(f"{figures['cases']} cases reported, {cases} case lines")
    if figures["failures"] != fails:
        raise BenchError(f"{figures['failures']} failures reported, {fails} FAIL lines")
    return figures


def _tool(command, folder, log):
    try:
        done = subprocess.run(command, cwd=ROOT, timeout=TIMEOUT, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    text = done.stdout.decode(errors="replace")
    with open(os.path.join(folder, log), "w") as f:
        f.write(text)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited {done.returncode}:\n{text}")
    return text


def run(folder, sources=SOURCES):
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "tb_por_trim_sar.vvp")
    compiled = _tool(["iverilog", "-g2012", "-o", image, *sources], folder, "iverilog.log")
    if compiled.strip():
        raise BenchError(f"iverilog printed:\n{compiled}")
    text = _tool(["vvp", "-n", image], folder, "vvp.log")
    return text, parse(text)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("SIGNOFF_DIR is not set")
        text, figures = run(folder)
    except BenchError as error:
        print(f"sarbench: {error}", file=sys.stderr)
        return 1
    for line in text.splitlines()[:-1]:
        if not line.startswith("result "):
            print("tb: " + line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
