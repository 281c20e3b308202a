# ---------------------------------------------------------------------------
# clocks.py : clock buffer duty, skew and block power
# ---------------------------------------------------------------------------
import sys

from freda import spice
from freda.clocking import (PERIOD, POWER_UP, RAMP, SUPPLIES, bench_deck, clock_sources, duty_and_skew,
                            mean_power, prbs7, slicer_front, stream_levels)

# ck0 insertion delay assumed when the data edges are placed; the slicers sample mid-bit within +-15 ps of it
INSERTION = 25e-12
# clock cycles of the run without power, eight of them measured
TIMING_CYCLES = 16
# Largest time step. Against 0.5 ps at tt it moved the duty error by 0.06 ps, where a tenth of the duty row's
# margin is 0.14 ps and a 2 ps step moved it by 0.09 ps.
STEP = 1.5e-12


# ---------------------------------------------------------------------------
# clocks bench
# ---------------------------------------------------------------------------
def main(arguments):
    if arguments not in ([], ["--timing"]):
        raise ValueError(f"unknown arguments {' '.join(arguments)}; the only option is --timing")
    timing_only = arguments == ["--timing"]
    corner = spice.corner()
    folder = spice.run_folder()

    # The deck starts unpowered and ramps every supply, because the assembly's operating point at full
    # supply is not found by the solver at ss, -10 C.
    first_rise = POWER_UP + 50e-12
    release = first_rise + 3.4 * PERIOD
    # duty and skew over the cycles after the eighth, and power over the last 16 periods
    cycles = TIMING_CYCLES if timing_only else 24
    stop = first_rise + cycles * PERIOD
    bits = 2 * cycles + 2
    levels = stream_levels(prbs7(bits), prbs7(bits, seed=0x35))
    body = "\n".join([
        clock_sources(first_rise, held=True),
        f"vrstb rstb 0 pwl(0 0 {release:.4e} 0 {release + 15e-12:.4e} {{vdd}})",
        slicer_front(levels, first_rise + INSERTION - PERIOD / 4, RAMP),
    ])
    saves = ["v(ck0)", "v(ck180)"] + [f"i(v{name})" for name in SUPPLIES]
    data = folder / "clocks.data"
    deck = bench_deck("clocks bench: duty, skew and power", body, stop, STEP, saves, data.name, power_up=True)
    spice.run(deck, "clocks", folder)
    waves = spice.read_wrdata(data, ["ck0", "ck180"] + list(SUPPLIES))
    level = corner["vdd"] / 2
    settle = first_rise + 8 * PERIOD
    timing = duty_and_skew(waves["x"], waves["ck0"], waves["ck180"], level, PERIOD, settle)
    duty = max(abs(timing["duty0"]), abs(timing["duty180"]))
    print(f"duty0_ps = {timing['duty0'] * 1e12:.3f}")
    print(f"duty180_ps = {timing['duty180'] * 1e12:.3f}")
    print(f"duty_ps = {duty * 1e12:.3f}")
    print(f"skew_signed_ps = {timing['skew'] * 1e12:.3f}")
    print(f"skew_ps = {abs(timing['skew']) * 1e12:.3f}")
    if timing_only:
        return
    span = (waves["x"][-1] - 16 * PERIOD, waves["x"][-1])
    power = {name: mean_power(waves["x"], waves[name], corner["vdd"], *span) for name in SUPPLIES}
    print(f"clkbuf_mw = {power['vddck'] * 1e3:.4f}")
    print(f"div_mw = {power['vdddiv'] * 1e3:.4f}")
    print(f"demux_even_mw = {power['vddeven'] * 1e3:.4f}")
    print(f"demux_odd_mw = {power['vddodd'] * 1e3:.4f}")
    print(f"demux_mw = {max(power['vddeven'], power['vddodd']) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"clocks bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
