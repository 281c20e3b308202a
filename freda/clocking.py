# ---------------------------------------------------------------------------
# clocking.py : clock assembly testbench parts and edge measurements
# ---------------------------------------------------------------------------
import numpy as np

from freda import spice

PERIOD = 125e-12
EDGE = 15e-12
SOURCE_OHMS = 50
SLICER_TAIL = "3f"
SUPPLIES = ("vddck", "vdddiv", "vddeven", "vddodd")


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def _checked(time, wave):
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave must be one-dimensional and of equal length, at least 2")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise ValueError("time or wave holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, wave


def crossings(time, wave, level, edge="both"):
    """Times at which the wave crosses level, interpolated linearly. edge is rise, fall or both."""
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"edge {edge!r} is not rise, fall or both")
    time, wave = _checked(time, wave)
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
    instants = time[index] + (level - wave[index]) / slope
    rising = above[index + 1]
    if edge == "rise":
        return instants[rising]
    if edge == "fall":
        return instants[~rising]
    return instants


def duty_and_skew(time, phase0, phase180, level, period, start):
    """Duty error of each phase and the skew of phase180's rise from half a period after phase0's.

    Every figure is the mean over the full cycles after start, in seconds. Duty error is the high
    time less half a period, and the skew is signed (late phase180 is positive)."""
    rise0 = crossings(time, phase0, level, "rise")
    fall0 = crossings(time, phase0, level, "fall")
    rise180 = crossings(time, phase180, level, "rise")
    fall180 = crossings(time, phase180, level, "fall")
    rise0 = rise0[rise0 > start]
    if rise0.size < 3:
        raise ValueError("fewer than three rising edges of phase0 after start")

    def high_time(rises, falls):
        widths = []
        for rise in rises[:-1]:
            later = falls[falls > rise]
            if later.size and later[0] < rise + period:
                widths.append(later[0] - rise)
        if not widths:
            raise ValueError("no complete high phase found")
        return float(np.mean(widths))

    rise180 = rise180[rise180 > rise0[0]]
    duty0 = high_time(rise0, fall0) - period / 2
    duty180 = high_time(rise180, fall180) - period / 2
    delays = []
    for rise in rise0[:-1]:
        later = rise180[rise180 > rise]
        if later.size and later[0] < rise + period:
            delays.append(later[0] - rise)
    if not delays:
        raise ValueError("phase180 never rises within a period of phase0")
    skew = float(np.mean(delays)) - period / 2
    return {"duty0": duty0, "duty180": duty180, "skew": skew}


def mean_power(time, current, supply_volts, start, stop):
    """Mean power drawn from a supply whose source current (ngspice sign, negative out of it) is given."""
    time, current = _checked(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the averaging interval lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    span_time = np.concatenate(([start], time[inside], [stop]))
    span_current = np.interp(span_time, time, current)
    charge = np.trapezoid(span_current, span_time) if hasattr(np, "trapezoid") else np.trapz(span_current, span_time)
    return -supply_volts * charge / (stop - start)


# ---------------------------------------------------------------------------
# shared testbench
# ---------------------------------------------------------------------------
def clock_sources(first_rise):
    """Differential 8 GHz source behind 50 ohm per side, rail to rail with 15 ps edges."""
    high = PERIOD / 2 - EDGE
    return "\n".join([
        f"vckp ckp_src 0 pulse(0 {{vdd}} {first_rise:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})",
        f"vckn ckn_src 0 pulse({{vdd}} 0 {first_rise:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})",
        f"rckp ckp_src ckp {{{SOURCE_OHMS}*rscale}}",
        f"rckn ckn_src ckn {{{SOURCE_OHMS}*rscale}}",
    ])


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    if not 0 < seed < 128:
        raise ValueError("a PRBS7 seed must be 1 to 127")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def pwl_bits(bits, first_edge, spacing, level, edge=EDGE):
    """PWL text of a bit sequence whose values change at first_edge + k * spacing."""
    points = [(0.0, bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = first_edge + index * spacing
            points += [(at - edge / 2, bits[index - 1]), (at + edge / 2, bits[index])]
    return " ".join(f"{at:.5e} {level if bit else 0}" for at, bit in points)


def bench_deck(title, body, stop, step, saves, data_file):
    """A deck of the clocks assembly with its supplies, loads and the given sources."""
    header, netlist = spice.header_and_netlist()
    assembly = spice.ROOT / "spice" / "clocks.sp"
    words = " ".join(f"din{i}" for i in range(8))
    errors = " ".join(f"err{i}" for i in range(8))
    loads = []
    for name in [f"din{i}" for i in range(8)] + [f"err{i}" for i in range(8)]:
        loads.append(f"Nlp_{name} lo_{name} {name} vdd vdd pmos_lvt l=20n nfin=2")
        loads.append(f"Nln_{name} lo_{name} {name} 0 0 nmos_lvt l=20n nfin=2")
    divider_loads = []
    for name, pmos, nmos in (("ck4_rep", 2, 1), ("ck4_pd", 2, 1), ("ck4b_rep", 2, 1), ("ck4b_pd", 2, 1),
                             ("ck2g_bias", 4, 2), ("ck2g_logic", 4, 4)):
        net = name.split("_")[0]
        divider_loads.append(f"Nlp_{name} lo_{name} {net} vdd vdd pmos_lvt l=20n nfin={pmos}")
        divider_loads.append(f"Nln_{name} lo_{name} {net} 0 0 nmos_lvt l=20n nfin={nmos}")
    supplies = "\n".join(f"v{name} {name} 0 {{vdd}}" for name in SUPPLIES)
    return f"""* {title}
.include {header}
.include {netlist}
.include {assembly}

* supplies
vdd vdd 0 {{vdd}}
{supplies}

* dut
xclk ckp ckn rstb deven eeven dodd eodd {words} {errors}
+ ck0 ck180 ck4 ck4b ck2g ck2gb vddck vdddiv vddeven vddodd 0 clocks

* slicer clock tails, two per phase, and rep_in and the PD clock path
ctail_e0 ck0 0 {{{SLICER_TAIL}*cscale}}
ctail_e1 ck0 0 {{{SLICER_TAIL}*cscale}}
crep_in ck0 0 {{{SLICER_TAIL}*cscale}}
ctail_o0 ck180 0 {{{SLICER_TAIL}*cscale}}
ctail_o1 ck180 0 {{{SLICER_TAIL}*cscale}}
cpd_path ck180 0 {{{SLICER_TAIL}*cscale}}

* logic inputs on every word bit
{chr(10).join(loads)}

* rep_in and its PD copy on ck4 and ck4b, the bias clock and the logic clock on ck2g
{chr(10).join(divider_loads)}

{body}

.tran {step:.3e} {stop:.4e}
.control
run
wrdata {data_file} {" ".join(saves)}
.endc
.end
"""
