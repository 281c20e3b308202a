# ---------------------------------------------------------------------------
# clocks.py : clock buffer duty, skew and block power
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice
from freda.clocking import PERIOD, SUPPLIES, bench_deck, clock_sources, duty_and_skew, mean_power, prbs7, pwl_bits


# ---------------------------------------------------------------------------
# clocks bench
# ---------------------------------------------------------------------------
def main():
    corner = spice.corner()
    folder = spice.run_folder()
    first_rise = 50e-12
    cycles = 24
    stop = first_rise + cycles * PERIOD
    bits = prbs7(127)
    body = "\n".join([
        clock_sources(first_rise),
        "vrstb rstb 0 {vdd}",
        *(f"vpat_{net} pat_{net} 0 pwl({pwl_bits([1 - bit for bit in np.roll(bits, shift)[:cycles]], first_rise + offset, PERIOD, '{vdd}')})"
          for net, shift, offset in (("deven", 0, 55e-12), ("eeven", 40, 55e-12), ("dodd", 80, 117.5e-12), ("eodd", 120, 117.5e-12))),
        *(f"Nsp_{net} {net} pat_{net} vdd vdd pmos_lvt l=20n nfin=2\nNsn_{net} {net} pat_{net} 0 0 nmos_lvt l=20n nfin=2"
          for net in ("deven", "eeven", "dodd", "eodd")),
    ])
    saves = ["v(ck0)", "v(ck180)"] + [f"i(v{name})" for name in SUPPLIES]
    data = folder / "clocks.data"
    deck = bench_deck("clocks bench: duty, skew and power", body, stop, 0.5e-12, saves, data.name)
    spice.run(deck, "clocks", folder)
    waves = spice.read_wrdata(data, ["ck0", "ck180"] + list(SUPPLIES))
    level = corner["vdd"] / 2
    settle = first_rise + 8 * PERIOD
    timing = duty_and_skew(waves["x"], waves["ck0"], waves["ck180"], level, PERIOD, settle)
    span = (waves["x"][-1] - 16 * PERIOD, waves["x"][-1])
    power = {name: mean_power(waves["x"], waves[name], corner["vdd"], *span) for name in SUPPLIES}
    duty = max(abs(timing["duty0"]), abs(timing["duty180"]))
    print(f"duty0_ps = {timing['duty0'] * 1e12:.3f}")
    print(f"duty180_ps = {timing['duty180'] * 1e12:.3f}")
    print(f"duty_ps = {duty * 1e12:.3f}")
    print(f"skew_signed_ps = {timing['skew'] * 1e12:.3f}")
    print(f"skew_ps = {abs(timing['skew']) * 1e12:.3f}")
    print(f"clkbuf_mw = {power['vddck'] * 1e3:.4f}")
    print(f"div_mw = {power['vdddiv'] * 1e3:.4f}")
    print(f"demux_even_mw = {power['vddeven'] * 1e3:.4f}")
    print(f"demux_odd_mw = {power['vddodd'] * 1e3:.4f}")
    print(f"demux_mw = {max(power['vddeven'], power['vddodd']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"clocks bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
