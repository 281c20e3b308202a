# ---------------------------------------------------------------------------
# clocking.py : clock assembly testbench parts and edge measurements
# ---------------------------------------------------------------------------
import numpy as np

from freda import spice

PERIOD = 125e-12
EDGE = 15e-12
SOURCE_OHMS = 50
SUPPLIES = ("vddck", "vdddiv", "vddeven", "vddodd")

# power-up: supplies rise from 0 V, the clock starts once they are up
RAMP = 400e-12
POWER_UP = 500e-12

# TIA output as the slicers see it
TIA_CM = 0.33
TIA_OHMS = 500
TIA_EDGE = 20e-12
LARGE_SWING = 0.40
SMALL_SWING = 0.04
THRESHOLD = 0.064
EDAC_OHMS = 2000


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
def clock_sources(first_rise, held=False):
    """Differential 8 GHz source behind 50 ohm per side, rail to rail with 15 ps edges. A held clock
    keeps both sides low until first_rise, as a clock that starts after power-up does."""
    high = PERIOD / 2 - EDGE
    negative = (f"pulse(0 {{vdd}} {first_rise + PERIOD / 2:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})" if held
                else f"pulse({{vdd}} 0 {first_rise:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})")
    return "\n".join([
        f"vckp ckp_src 0 pulse(0 {{vdd}} {first_rise:.4e} {EDGE:.4e} {EDGE:.4e} {high:.4e} {PERIOD:.4e})",
        f"vckn ckn_src 0 {negative}",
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


def pwl_levels(values, first_edge, spacing, edge=EDGE, ramp=None):
    """PWL text of a sequence of levels whose values change at first_edge + k * spacing.

    With ramp, the source starts at 0 V and reaches values[0] at that time, as it would at power-up."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("a PWL source needs at least one level")
    if ramp is not None and not 0 < ramp < first_edge + spacing - edge / 2:
        raise ValueError("the power-up ramp must end before the first change")
    points = [(0.0, 0.0), (ramp, values[0])] if ramp is not None else [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            at = first_edge + index * spacing
            points += [(at - edge / 2, values[index - 1]), (at + edge / 2, values[index])]
    return " ".join(f"{at:.5e} {value:.6g}" for at, value in points)


def pwl_bits(bits, first_edge, spacing, level, edge=EDGE, ramp=None):
    """PWL text of a bit sequence whose values change at first_edge + k * spacing. level is a
    number or a deck expression such as '{vdd}'."""
    points = [(0.0, 0)] if ramp is not None else []
    points.append((ramp or 0.0, bits[0]))
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            at = first_edge + index * spacing
            points += [(at - edge / 2, bits[index - 1]), (at + edge / 2, bits[index])]
    return " ".join(f"{at:.5e} {level if bit else 0}" for at, bit in points)


def stream_levels(data, large):
    """Differential TIA output of each bit: the sign carries the data bit and the size the large bit."""
    data, large = np.asarray(data, dtype=int), np.asarray(large, dtype=int)
    if data.shape != large.shape or data.ndim != 1 or data.size == 0:
        raise ValueError("data and large bits must be two sequences of equal length")
    if np.any((data != 0) & (data != 1)) or np.any((large != 0) & (large != 1)):
        raise ValueError("bits must be 0 or 1")
    size = np.where(large == 1, LARGE_SWING, SMALL_SWING) / 2
    return np.where(data == 1, size, -size)


def expected_error(data, large):
    """Decision of an error slicer on each bit: above the positive threshold only when large and 1."""
    data, large = np.asarray(data, dtype=int), np.asarray(large, dtype=int)
    if data.shape != large.shape:
        raise ValueError("data and large bits must be of equal length")
    return data & large


def held_level(value, ramp=None):
    """Value of a bench DC source, or at power-up a ramp from 0 V to it. value may be a deck expression."""
    return f"pwl(0 0 {ramp:.4e} {value})" if ramp is not None else value


def slicer_front(levels, first_edge, ramp=None):
    """The lane's four slicers on ck0 and ck180, fed with the given TIA output levels through the TIA's
    source impedance. Bit k changes at first_edge + k * PERIOD / 2."""
    positive = pwl_levels([TIA_CM + level / 2 for level in levels], first_edge, PERIOD / 2, TIA_EDGE, ramp)
    negative = pwl_levels([TIA_CM - level / 2 for level in levels], first_edge, PERIOD / 2, TIA_EDGE, ramp)
    return f"""* TIA output, data in the sign and the error bit in the size
vyp yp_src 0 pwl({positive})
vyn yn_src 0 pwl({negative})
ryp yp_src yp {{{TIA_OHMS}*rscale}}
ryn yn_src yn {{{TIA_OHMS}*rscale}}
cw_yp yp 0 {{1f*cscale}}
cw_yn yn 0 {{1f*cscale}}

* edac levels behind its own 2 kohm and 50 fF
vthp thp_src 0 {held_level(f"{{vdd-0.34+{THRESHOLD / 2}}}", ramp)}
vthn thn_src 0 {held_level(f"{{vdd-0.34-{THRESHOLD / 2}}}", ramp)}
rthp thp_src thp {{{EDAC_OHMS}*rscale}}
rthn thn_src thn {{{EDAC_OHMS}*rscale}}
cthp thp 0 {{50f*cscale}}
cthn thn 0 {{50f*cscale}}

* slicers as the lane has them, data slicers with the threshold pair off
xsl_deven yp yn ck0   deven devenb 0   0   vdd 0 slicer
xsl_dodd  yp yn ck180 dodd  doddb  0   0   vdd 0 slicer
xsl_eeven yp yn ck0   eeven eevenb thp thn vdd 0 slicer
xsl_eodd  yp yn ck180 eodd  eoddb  thp thn vdd 0 slicer
cw_devenb devenb 0 {{1f*cscale}}
cw_doddb  doddb  0 {{1f*cscale}}
cw_eevenb eevenb 0 {{1f*cscale}}
cw_eoddb  eoddb  0 {{1f*cscale}}"""


def bench_deck(title, body, stop, step, saves, data_file, power_up=False):
    """A deck of the clocks assembly with its supplies, loads and the given sources. At power-up every
    supply rises from 0 V over RAMP, with no operating point other than the unpowered one."""
    header, netlist = spice.header_and_netlist()
    assembly = spice.ROOT / "spice" / "clocks.sp"
    words = " ".join(f"din{i}" for i in range(8))
    errors = " ".join(f"err{i}" for i in range(8))
    loads = []
    for name in [f"din{i}" for i in range(8)] + [f"err{i}" for i in range(8)]:
        loads.append(f"Nlp_{name} lo_{name} {name} vdd vdd pmos_lvt l=20n nfin=2")
        loads.append(f"Nln_{name} lo_{name} {name} 0 0 nmos_lvt l=20n nfin=2")
    divider_loads = []
    for name, pmos, nmos in (("ck2g_bias", 4, 2), ("ck2g_logic", 4, 4)):
        net = name.split("_")[0]
        divider_loads.append(f"Nlp_{name} lo_{name} {net} vdd vdd pmos_lvt l=20n nfin={pmos}")
        divider_loads.append(f"Nln_{name} lo_{name} {net} 0 0 nmos_lvt l=20n nfin={nmos}")
    ramp = RAMP if power_up else None
    level = held_level("{vdd}", ramp)
    supplies = "\n".join(f"v{name} {name} 0 {level}" for name in ("vdd",) + SUPPLIES)
    return f"""* {title}
.include {header}
.include {netlist}
.include {assembly}

* supplies
{supplies}

* dut
xclk ckp ckn rstb deven eeven dodd eodd {words} {errors}
+ ck0 ck180 ck4 ck4b ck2g ck2gb vddck vdddiv vddeven vddodd 0 clocks

* logic inputs on every word bit
{chr(10).join(loads)}

* replica stimulus and phase detector on ck4 and ck4b, as in the replica
xrep_in ck4 ck4b rep_outp rep_outn rep_bias vdd 0 rep_in
rrep_bias vdd rep_bias {{20k*rscale}}
cw_rep_outp rep_outp 0 {{1f*cscale}}
cw_rep_outn rep_outn 0 {{1f*cscale}}
xpd ck4 ck4b pd_inp pd_inn vote voteb vdd 0 pd
rpd_inp pd_inp pd_inp_src {{2k*rscale}}
rpd_inn pd_inn pd_inn_src {{2k*rscale}}
vpd_inp pd_inp_src 0 {held_level(TIA_CM + 0.01, ramp)}
vpd_inn pd_inn_src 0 {held_level(TIA_CM - 0.01, ramp)}
cw_vote vote 0 {{1f*cscale}}
cw_voteb voteb 0 {{1f*cscale}}

* bias clock and logic clock on ck2g
{chr(10).join(divider_loads)}

{body}

.tran {step:.3e} {stop:.4e}
.control
run
wrdata {data_file} {" ".join(saves)}
.endc
.end
"""
