# ---------------------------------------------------------------------------
# ctle.py : rx_term and CTLE AC and headroom benches
# ---------------------------------------------------------------------------
import sys

import numpy as np

from freda import spice

CODES        = range(8)
PEAK_HZ      = 8e9
LOW_HZ       = 10e6
PERIOD       = 4e-9
EDGE         = 20e-12 / 0.6
R5_VPPD      = 0.65
STEPS_VPPD   = (0.05, 0.35, 0.65, 0.8, 0.9, 1.0, 1.3)
PAIR         = ("nm1", "nm2")
LOAD_CELL_CODE = 32
# Largest step of the headroom transient. At tt, 5 ps steps against 1 ps moved the least V_ds margin
# by 0.5 mV and left the compression point as it was.
R5_STEP      = 5e-12


# ---------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------
def settled_swing(time, signal, start, period=PERIOD, fraction=0.4):
    """High minus low level of a square period that starts high at START, each level averaged over the
    last FRACTION of its half period, so peaking overshoot after the edges is left out."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 4 or not np.all(np.isfinite(signal)):
        raise ValueError("waveform is missing, garbled or of unequal length")
    if not 0 < fraction < 1:
        raise ValueError(f"fraction {fraction} outside 0..1")
    half = period / 2
    levels = []
    for offset in (0, half):
        window = (time >= start + offset + half * (1 - fraction)) & (time <= start + offset + half)
        if np.count_nonzero(window) < 3:
            raise ValueError(f"fewer than 3 samples in the window at {start + offset:.3e} s")
        levels.append(signal[window].mean())
    return levels[0] - levels[1]


def compression_point(amplitude, swing, limit_db=-1.0):
    """Input amplitude at which the gain SWING/AMPLITUDE falls LIMIT_DB below the gain of the smallest
    amplitude, by linear interpolation of the compression in dB. Returns None when the sweep never
    compresses that far."""
    amplitude = np.asarray(amplitude, dtype=float)
    swing = np.asarray(swing, dtype=float)
    if amplitude.ndim != 1 or amplitude.shape != swing.shape or amplitude.size < 3:
        raise ValueError("need at least three amplitudes, each with one output swing")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(swing))):
        raise ValueError("amplitude or swing is not a number")
    if np.any(amplitude <= 0) or np.any(swing <= 0):
        raise ValueError("amplitudes and swings must be positive (a swapped output gives negative swing)")
    order = np.argsort(amplitude)
    amplitude, swing = amplitude[order], swing[order]
    if np.any(np.diff(amplitude) <= 0):
        raise ValueError("repeated amplitude in the sweep")
    gain_db = 20 * np.log10(swing / amplitude)
    compression = gain_db - gain_db[0]
    below = np.nonzero(compression <= limit_db)[0]
    if below.size == 0:
        return None
    index = below[0]
    low, high = compression[index - 1], compression[index]
    share = (limit_db - low) / (high - low)
    return float(amplitude[index - 1] + share * (amplitude[index] - amplitude[index - 1]))


def least_margin(vds, vdsat):
    """Least V_ds - V_dsat over devices and samples, with the device that sets it."""
    if not vds or set(vds) != set(vdsat):
        raise ValueError("V_ds and V_dsat must name the same devices")
    worst = None
    for device in vds:
        margin = np.asarray(vds[device], dtype=float) - np.asarray(vdsat[device], dtype=float)
        if margin.size == 0 or not np.all(np.isfinite(margin)):
            raise ValueError(f"{device}: no or garbled samples")
        if worst is None or margin.min() < worst[0]:
            worst = (float(margin.min()), device)
    return worst


def response_at(freq, gain, at_hz):
    """Gain magnitude in dB at AT_HZ, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at_hz <= freq[-1]:
        raise ValueError(f"{at_hz:.3e} Hz outside the sweep")
    magnitude = 20 * np.log10(np.abs(gain))
    return float(np.interp(np.log10(at_hz), np.log10(freq), magnitude))


def pole_frequency(freq, impedance):
    """Frequency where |IMPEDANCE| first falls 3 dB below its value at the start of the sweep."""
    freq = np.asarray(freq, dtype=float)
    magnitude = 20 * np.log10(np.abs(impedance))
    drop = magnitude - magnitude[0]
    below = np.nonzero(drop <= -3.0103)[0]
    if below.size == 0:
        raise ValueError("the output impedance does not fall 3 dB within the sweep")
    index = below[0]
    share = (-3.0103 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return float(10 ** (np.log10(freq[index - 1]) + share * np.log10(freq[index] / freq[index - 1])))


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def circuit(header, netlist, source):
    """rx_term and ctle between a 100 ohm source and delay cell 1 and tap 0 behind the line coupling."""
    codes = "\n".join(f"vk{bit}    k{bit}    0     {{vdd*{(LOAD_CELL_CODE >> bit) & 1}}}" for bit in range(6))
    return f"""* ctle bench
.include {header}
.include {netlist}

* start the operating point with gmin stepping, because a plain Newton start can hit a singular
* matrix at the thermal node of the wide input devices
.option noopiter

* supply, reference and codes
vdd    vdd   0     {{vdd}}
iref   vdd   ibias {{20u/rscale}}
vc0    c0    0     {{vdd*code0}}
vc1    c1    0     {{vdd*code1}}
vc2    c2    0     {{vdd*code2}}
.param code0=1 code1=1 code2=1

* source, 2 x 50 ohm, and 150 fF pads
{source}
rsp    sp    padp  50
rsn    sn    padn  50
cpadp  padp  0     {{150f*cscale}}
cpadn  padn  0     {{150f*cscale}}

xterm  padp padn inp inn vdd 0 rx_term
cinp   inp   0     {{1f*cscale}}
cinn   inn   0     {{1f*cscale}}
xctle  inp inn outp outn c0 c1 c2 ibias vdd 0 ctle
coutp  outp  0     {{1f*cscale}}
coutn  outn  0     {{1f*cscale}}

* load: line coupling, delay cell 1 and tap 0 as in the FFE, on their own supply so that the
* power figure is the CTLE's
vddl   vddl  0     {{vdd}}
{codes}
vts    ts    0     {{vdd}}
vtm0   tm0   0     {{vdd}}
vtm1   tm1   0     {{vdd}}
vtm2   tm2   0     {{vdd}}
vtm3   tm3   0     {{vdd}}
ibcell vddl  bcell {{20u/rscale}}
ibtap  vddl  btap  {{20u/rscale}}
.nodeset v(bcell)={{vdd/2}} v(btap)={{vdd/2}}
ccoupp outp  linep {{2p*cscale}}
ccoupn outn  linen {{2p*cscale}}
rbiasp linep lbias {{500k*rscale}}
rbiasn linen lbias {{500k*rscale}}
rsensp cellp lbias {{2meg*rscale}}
rsensn celln lbias {{2meg*rscale}}
cbias  lbias 0     {{0.15f*cscale}}
xcode  k3 k4 k5 t1 t2 t3 t4 t5 t6 t7 vddl 0 dcode
xcell1 linep linen cellp celln k0 k1 k2 t1 t2 t3 t4 t5 t6 t7 bcell vddl 0 dcell
xtap0  linep linen sump sumn ts tm0 tm1 tm2 tm3 btap vddl 0 tap
xtia   sump sumn tiap tian vddl 0 tia
clinep linep 0     {{1f*cscale*dlwire}}
clinen linen 0     {{1f*cscale*dlwire}}
ccellp cellp 0     {{1f*cscale*dlwire}}
ccelln celln 0     {{1f*cscale*dlwire}}
csump  sump  0     {{1f*cscale}}
csumn  sumn  0     {{1f*cscale}}
ctiap  tiap  0     {{1f*cscale}}
ctian  tian  0     {{1f*cscale}}
"""


def ac_deck(header, netlist):
    source = "vsp    sp    0     dc 0 ac 0.5\nvsn    sn    0     dc 0 ac -0.5\niout   outn  outp  dc 0 ac 0"
    loop = "\n".join(
        f"alterparam code0={code & 1}\nalterparam code1={code >> 1 & 1}\nalterparam code2={code >> 2 & 1}\nreset\n"
        f"ac dec 40 1e6 60e9\nlet hre = real((v(outp)-v(outn))/(v(padp)-v(padn)))\n"
        f"let him = imag((v(outp)-v(outn))/(v(padp)-v(padn)))\nwrdata ac_code{code}.txt hre him"
        for code in CODES)
    return circuit(header, netlist, source) + f"""
.control
op
print v(outp) v(outn) v(inp) v(inn) v(xctle.sa) i(vdd)
{loop}
alter vsp ac=0
alter vsn ac=0
alter iout ac=1
ac dec 40 1e6 200e9
let zre = real(v(outp)-v(outn))
let zim = imag(v(outp)-v(outn))
wrdata ac_zout.txt zre zim
.endc
.end
"""


def staircase(steps_vppd, rscale):
    """PWL source pair: two periods of a square per amplitude, each period starting high, mean zero."""
    # open-circuit swing that puts the listed swing across the scaled 100 ohm termination
    scale = (100 + 100 * rscale) / (100 * rscale)
    points = [(0.0, 0.0)]
    level = 0.0
    for index, vppd in enumerate(steps_vppd):
        for period in range(2):
            start = (2 * index + period) * PERIOD
            for offset, sign in ((0, 1), (PERIOD / 2, -1)):
                edge = start + offset + 1e-12
                points += [(edge, level), (edge + EDGE, sign * vppd)]
                level = sign * vppd
    points.append(((2 * len(steps_vppd)) * PERIOD, level))
    positive = " ".join(f"{t:.4e} {v * scale / 4:.5f}" for t, v in points)
    negative = " ".join(f"{t:.4e} {-v * scale / 4:.5f}" for t, v in points)
    return f"vsp    sp    0     pwl({positive})\nvsn    sn    0     pwl({negative})"


def r5_deck(header, netlist):
    devices = PAIR
    probes = " ".join(f"@n.xctle.{d}[vdssat]" for d in devices)
    stop = 2 * len(STEPS_VPPD) * PERIOD
    return circuit(header, netlist, staircase(STEPS_VPPD, spice.corner()["rscale"])) + f"""
.save v(inp) v(inn) v(outp) v(outn) v(xctle.sa) v(xctle.sb) {probes}
.tran 1p {stop:.4e} 0 {R5_STEP:g}
.control
run
wrdata r5_wave.txt v(inp)-v(inn) v(outp)-v(outn) v(outn)-v(xctle.sa) v(outp)-v(xctle.sb) v(xctle.sa) v(xctle.sb) {probes}
.endc
.end
"""


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
def bench_ac():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    log = spice.run(ac_deck(header, netlist), "ctle_ac", folder)
    point = spice.measures(log, ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "i(vdd)"])
    vdd = spice.corner()["vdd"]

    peaks = {}
    dc_gains = {}
    for code in CODES:
        data = spice.read_wrdata(folder / f"ac_code{code}.txt", ["re", "im"])
        gain = data["re"] + 1j * data["im"]
        dc_gains[code] = response_at(data["x"], gain, LOW_HZ)
        peaks[code] = response_at(data["x"], gain, PEAK_HZ) - dc_gains[code]
    zout = spice.read_wrdata(folder / "ac_zout.txt", ["re", "im"])

    print(f"dc_gain_db = {dc_gains[7]:.3f}")
    print(f"dc_gain_min_db = {min(dc_gains.values()):.3f}")
    print(f"dc_gain_max_db = {max(dc_gains.values()):.3f}")
    print(f"peak_8g_db = {peaks[7]:.3f}")
    for code in CODES:
        print(f"peak_8g_db_code{code} = {peaks[code]:.3f}")
    print(f"pole_ghz = {pole_frequency(zout['x'], zout['re'] + 1j * zout['im']) / 1e9:.2f}")
    print(f"power_mw = {-point['i(vdd)'] * vdd * 1e3:.3f}")
    print(f"out_cm_v = {(point['v(outp)'] + point['v(outn)']) / 2:.4f}")
    print(f"in_cm_v = {(point['v(inp)'] + point['v(inn)']) / 2:.4f}")


def bench_r5():
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()
    spice.run(r5_deck(header, netlist), "ctle_r5", folder)
    names = ["vin", "vout", "vds1", "vds2", "vsa", "vsb"] + [f"vdsat_{d}" for d in PAIR]
    wave = spice.read_wrdata(folder / "r5_wave.txt", names)
    time = wave["x"]

    # settled swing of the second period of each amplitude
    inputs, outputs = [], []
    for index in range(len(STEPS_VPPD)):
        start = (2 * index + 1) * PERIOD
        inputs.append(settled_swing(time, wave["vin"], start))
        outputs.append(settled_swing(time, wave["vout"], start))
    point = compression_point(inputs, outputs)

    # headroom over the second period of the 0.65 Vppd step, whose edges are those of a steady square
    index = STEPS_VPPD.index(R5_VPPD)
    window = (time >= (2 * index + 1) * PERIOD) & (time <= (2 * index + 2) * PERIOD)
    vds = {"nm1": wave["vds1"][window], "nm2": wave["vds2"][window]}
    vdsat = {device: wave[f"vdsat_{device}"][window] for device in vds}
    worst = least_margin(vds, vdsat)

    # the same once the edges have settled, for comparison with the DC headroom budget
    start = (2 * index + 1) * PERIOD
    quiet = ((time >= start + 0.3 * PERIOD) & (time <= start + 0.5 * PERIOD)) | (time >= start + 0.8 * PERIOD)
    quiet &= window
    settled = least_margin({d: vds[d][quiet[window]] for d in vds}, {d: vdsat[d][quiet[window]] for d in vds})

    small_gain = 20 * np.log10(outputs[0] / inputs[0])
    print(f"r5_input_vppd = {inputs[index]:.4f}")
    print(f"small_signal_gain_db = {small_gain:.3f}")
    print(f"gain_change_r5_db = {20 * np.log10(outputs[index] / inputs[index]) - small_gain:.3f}")
    if point is None:
        print(f"note: no 1 dB compression up to {max(inputs):.3f} Vppd, which is printed as a lower bound")
        point = max(inputs)
    print(f"compression_vppd = {point:.4f}")
    print(f"vds_margin_mv = {worst[0] * 1e3:.1f}")
    print(f"source_low_v = {min(wave['vsa'][window].min(), wave['vsb'][window].min()):.4f}")
    print(f"vds_margin_settled_mv = {settled[0] * 1e3:.1f}")
    print(f"note: least margin on {worst[1]}, V_ds from node voltages and V_dsat from the model's vdssat")


if __name__ == "__main__":
    benches = {"ac": bench_ac, "r5": bench_r5}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        sys.exit("usage: ctle.py ac|r5")
    try:
        benches[sys.argv[1]]()
    except (spice.SimulationError, ValueError, OSError) as failure:
        sys.exit(f"ctle bench failed: {failure}")
