"""First integrator offset over a spread of trim codes."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from fortrim.spice_run import RunError, figures, run_deck, signoff_env, write_deck

TEMPLATE = Path("benches/int1_trim.sp")
CODES = (0, 8, 16, 24, 32, 40, 48, 56, 63)
PARALLEL_RUNS = 2
LOOP = "foreach code 0 63"
OFFSET = "let end_mv = 1000*slope/0.25"


def one_code_template(text, code):
    # Run the deck's loop on one code. Both end variables are preset, because the
    # deck's closing lines read the pair.
    for anchor in (LOOP, OFFSET):
        if text.count(anchor) != 1:
            raise RunError(f"{TEMPLATE}: expected one line {anchor!r}")
    text = text.replace(LOOP, f"set low_end = 0\nset high_end = 0\nforeach code {code}")
    return text.replace(OFFSET, f'{OFFSET}\n  echo "offset_mv = $&end_mv"')


def run_code(env, code):
    run = Path(env["dir"])
    template = run / f"code{code}.template.sp"
    template.write_text(one_code_template(TEMPLATE.read_text(), code))
    deck = write_deck(template, run / f"code{code}.sp", env["header"], env["netlist"])
    print(f"trim_curve: running code {code}", flush=True)
    started = time.time()
    text = run_deck(deck, run / f"code{code}.log")
    offset = figures(text, ("offset_mv",))["offset_mv"]
    print(f"trim_curve: code {code}, {offset:.4f} mV, {time.time() - started:.0f} s wall", flush=True)
    return offset


def main():
    env = signoff_env()
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        offsets = list(pool.map(lambda code: run_code(env, code), CODES))

    # write the curve beside the runs
    path = Path(env["dir"]) / "trim_curve.csv"
    with open(path, "w") as handle:
        handle.write("code,offset_mv\n")
        for code, offset in zip(CODES, offsets):
            handle.write(f"{code},{offset:.5f}\n")
    print(f"trim_curve: wrote {path}")
    for code, offset in zip(CODES, offsets):
        print(f"offset_code{code}_mv = {offset:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, OSError) as error:
        print(f"trim_curve: {error}", file=sys.stderr)
        sys.exit(1)
