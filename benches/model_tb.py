"""Command bench `model_tb`: the real-number model's self-checking Icarus bench.

Hand-written. Writes the bad parameter files that model/mbar_tb.sv names into its
folder ($SIGNOFF_DIR, or the folder given), each the good file (model/params/tt.txt) with
one fault, compiles model/mbar.sv and model/mbar_tb.sv with iverilog, runs vvp there and
prints the bench's `failures` (row model_bench: 0) and `checks`. It exits non-zero, with
no figure, when the compile or the run fails, or when the bench's output is not whole:
no `mbar_tb: done`, not exactly one `failures` and one `checks` line, or a count of
`FAIL:` lines other than `failures`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = "model/params/tt.txt"


class TbFailed(Exception):
    """A bench run that gives no figure."""


def bad_files(good_text):
    """{file name: text}: the good parameter file with one fault each."""
    lines = good_text.splitlines()
    params = [i for i, line in enumerate(lines) if line.strip() and not line.lstrip().startswith("#")]
    if len(params) < 2:
        raise TbFailed("the good parameter file holds fewer than two parameters")
    first, last = params[0], params[-1]
    unphysical = [re.sub(r"^sw_n\s+\S+", "sw_n 0.5", line) for line in lines]
    if unphysical == lines:
        raise TbFailed("the good parameter file has no sw_n to make unphysical")
    return {
        "bad_unknown.txt": "\n".join(lines + ["bogus_parameter 1.0"]) + "\n",
        "bad_twice.txt": "\n".join(lines + [lines[first]]) + "\n",
        "bad_missing.txt": "\n".join(lines[:last] + lines[last + 1:]) + "\n",
        "bad_garbled.txt": "\n".join(lines + ["sw_n one"]) + "\n",
        "bad_unphysical.txt": "\n".join(unphysical) + "\n",
    }


def parse(out):
    """(checks, failures) from the bench's output; TbFailed unless it is whole."""
    if "mbar_tb: done" not in out:
        raise TbFailed("the bench did not reach its end (no 'mbar_tb: done')")
    found = {}
    for name in ("checks", "failures"):
        got = re.findall(rf"^{name} = (\d+)$", out, re.M)
        if len(got) != 1:
            raise TbFailed(f"the bench printed {len(got)} '{name}' lines, not one")
        found[name] = int(got[0])
    fails = len(re.findall(r"^FAIL: ", out, re.M))
    if fails != found["failures"]:
        raise TbFailed(f"{fails} FAIL lines against failures = {found['failures']}")
    if found["checks"] < 1:
        raise TbFailed("the bench made no check")
    return found["checks"], found["failures"]


def run_tb(root, folder, params=PARAMS):
    """Compile and run the bench of the project at root in folder; (checks, failures)."""
    root, folder = Path(root).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    good = root / params
    if not good.is_file():
        raise TbFailed(f"no parameter file {good}")
    for name, text in bad_files(good.read_text()).items():
        (folder / name).write_text(text)
    (folder / "no_such_file.txt").unlink(missing_ok=True)
    vvp = folder / "mbar_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", f'-Pmbar_tb.PARAMS="{good}"', "-o", str(vvp),
                           str(root / "model/mbar.sv"), str(root / "model/mbar_tb.sv")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise TbFailed(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True)
    out = done.stdout + done.stderr
    (folder / "mbar_tb.log").write_text(out)
    if done.returncode != 0:
        raise TbFailed(f"vvp exited with {done.returncode}")
    return parse(out)


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise TbFailed("no folder: run through signoff, or give one")
    checks, failures = run_tb(ROOT, folder)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except TbFailed as error:
        print(f"model_tb failed: {error}", file=sys.stderr)
        sys.exit(1)
