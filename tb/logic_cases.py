# ---------------------------------------------------------------------------
# logic_cases.py : self-checking cases of the logic around the plant
# ---------------------------------------------------------------------------
import time

import cocotb

from logic_bench import (CTRL_NORMAL, CTRL_PRBS31, DLEV, DLL, LogicBench, TO_ADAPT, TO_ALIGN, WORD_NS,
                         above_full_scale, check_lock, lock_codes, record, vote_fractions, slice_class, table_for)

SEED = 7

# Every case keeps the default windows, and lowers a time-out only where the case must end in a flag,
# so that the whole bench stays within a few minutes on one core.
FAIL_TIMEOUTS = [(TO_ADAPT, 6000), (TO_ALIGN, 512)]
AFTER_READY_WORDS = 1024


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def flags_of(status):
    return [name for name, raised in status["flags"].items() if raised]


def summary(status):
    return (f"state {status['state']}, flags {','.join(flags_of(status)) or 'none'}, "
            f"rep {status['dcode_rep']} main {status['dcode_main']}, taps {status['adapted_taps']}, "
            f"dlev {status['dlev']}, {status['bringup_words'] * WORD_NS / 1000:.1f} us")


async def normal_bringup(dut, name, corner, pattern="prbs7", control=CTRL_NORMAL, report=True):
    started = time.time()
    bench = LogicBench(dut)
    await bench.start()
    plant = slice_class().from_table(table_for(corner), seed=SEED, pattern=pattern)
    status = await bench.bring_up(plant, control=control)
    problems = []
    if status["state"] != "READY" or not status["ready"]:
        problems.append(f"not ready: {summary(status)}")
    else:
        # the probe must draw the same PD offset, so it takes the same seed and pattern
        probe = slice_class().from_table(table_for(corner), seed=SEED, pattern=pattern)
        problems += check_lock(lock_codes(probe)[0], status)

        # loops stay on and the checker stays clean in READY
        errors_before = status["errors"]
        await bench.run_words(AFTER_READY_WORDS)
        after = await bench.status()
        if not after["ready"]:
            problems.append(f"left READY: {summary(after)}")
        if after["errors"] != errors_before:
            problems.append(f"{after['errors'] - errors_before} bit errors in READY")
        if not after["prbs_locked"]:
            problems.append("PRBS lock lost in READY")
    if bench.tap_jumps:
        problems.append(f"{len(bench.tap_jumps)} tap moves of more than one unit, first {bench.tap_jumps[0]}")
    if report:
        record(name, not problems, "; ".join(problems) or summary(status), seconds=round(time.time() - started, 1))
    return bench, plant, status


async def must_flag(dut, name, plant, expected, writes=(), note=""):
    started = time.time()
    bench = LogicBench(dut)
    await bench.start()
    status = await bench.bring_up(plant, writes=list(FAIL_TIMEOUTS) + list(writes))
    raised = flags_of(status)
    problems = []
    if bench.ready_seen or status["ready"] or status["state"] == "READY":
        problems.append("reached READY")
    if expected not in raised:
        problems.append(f"{expected} not raised")
    if bench.tap_jumps:
        problems.append(f"{len(bench.tap_jumps)} tap moves of more than one unit, first {bench.tap_jumps[0]}")
    record(name, not problems, "; ".join(problems + [note]) if problems else f"{note}, {summary(status)}",
           seconds=round(time.time() - started, 1))


# ---------------------------------------------------------------------------
# Normal bring-up at each corner and PRBS31
# ---------------------------------------------------------------------------
@cocotb.test()
async def bringup_tt(dut):
    await normal_bringup(dut, "bringup_tt", "tt")


@cocotb.test()
async def bringup_ss(dut):
    await normal_bringup(dut, "bringup_ss", "ss")


@cocotb.test()
async def bringup_ff(dut):
    await normal_bringup(dut, "bringup_ff", "ff")


@cocotb.test()
async def prbs31_lock(dut):
    await normal_bringup(dut, "prbs31_lock", "tt", pattern="prbs31", control=CTRL_NORMAL | CTRL_PRBS31)


# ---------------------------------------------------------------------------
# DLL start codes (R1)
# ---------------------------------------------------------------------------
async def dll_start(dut, corner, start):
    name = f"dll_start_{start}_{corner}"
    started = time.time()
    bench = LogicBench(dut)
    await bench.start()
    plant = slice_class().from_table(table_for(corner), seed=SEED)
    status = await bench.bring_up(plant, writes=[(DLL, (8 << 24) | (16 << 16) | start)], until_state="ADAPT")
    problems = []
    if status["state"] != "ADAPT" or flags_of(status):
        problems.append(f"no lock: {summary(status)}")
    else:
        problems += check_lock(lock_codes(slice_class().from_table(table_for(corner), seed=SEED))[0], status)
    record(name, not problems, "; ".join(problems) or summary(status), seconds=round(time.time() - started, 1))


@cocotb.test()
async def dll_start_0_ss(dut):
    await dll_start(dut, "ss", 0)


@cocotb.test()
async def dll_start_32_ss(dut):
    await dll_start(dut, "ss", 32)


@cocotb.test()
async def dll_start_63_ss(dut):
    await dll_start(dut, "ss", 63)


@cocotb.test()
async def dll_start_0_ff(dut):
    await dll_start(dut, "ff", 0)


@cocotb.test()
async def dll_start_32_ff(dut):
    await dll_start(dut, "ff", 32)


@cocotb.test()
async def dll_start_63_ff(dut):
    await dll_start(dut, "ff", 63)


# ---------------------------------------------------------------------------
# Calibration that can't succeed (R1, C1, R6, R7)
# ---------------------------------------------------------------------------
# Each case first shows on the plant alone that its scale really makes calibration impossible, trying a
# short list of scales in order, so that a change of the tables can't turn it into a normal bring-up.
def premise_plant(corner, scales, holds, **fixed):
    for scale in scales:
        options = {key: (scale if value is None else value) for key, value in fixed.items()}
        if holds(slice_class().from_table(table_for(corner), seed=SEED, **options)):
            return slice_class().from_table(table_for(corner), seed=SEED, **options), scale
    return None, None


async def premise_case(dut, name, corner, scales, holds, expected, describe, **fixed):
    plant, scale = premise_plant(corner, scales, holds, **fixed)
    if plant is None:
        record(name, False, f"no scale of {list(scales)} gives {describe}")
        return
    await must_flag(dut, name, plant, expected, note=f"{describe} at scale {scale}")


@cocotb.test()
async def replica_unreachable(dut):
    def never_long(plant):
        return max(vote_fractions(plant, range(64), words=4)) < 0.5
    await premise_case(dut, "replica_unreachable", "tt", (3.0, 4.0, 0.5), never_long, "dll_fail",
                       "no code voting too long", replica_scale=None)


@cocotb.test()
async def cells_too_slow(dut):
    def long_at_zero(plant):
        return vote_fractions(plant, [0], words=16)[0] >= 0.95
    await premise_case(dut, "cells_too_slow", "tt", (1.5, 2.0, 2.5), long_at_zero, "dll_fail",
                       "votes too long at code 0", replica_scale=None, main_scale=None)


@cocotb.test()
async def cursor_above_full_scale(dut):
    allowed, _ = lock_codes(slice_class().from_table(table_for("ff"), seed=SEED))
    code = min(allowed) if allowed else 32

    def railed(plant):
        return above_full_scale(plant, code)
    await premise_case(dut, "cursor_above_full_scale", "ff", (2.0, 3.0, 4.0, 6.0), railed, "lms_fail",
                       "three quarters of the data-1 samples above dlev 31", cursor_scale=None)


@cocotb.test()
async def odd_stream_shifted(dut):
    plant = slice_class().from_table(table_for("tt"), seed=SEED, odd_shift=2)
    await must_flag(dut, "odd_stream_shifted", plant, "align_fail", note="odd stream 2 bits late")


# ---------------------------------------------------------------------------
# Stale threshold (R6)
# ---------------------------------------------------------------------------
@cocotb.test()
async def dlev_stale(dut):
    started = time.time()
    bench, plant, reference = await normal_bringup(dut, "dlev_stale", "tt", report=False)
    problems = []
    status = reference
    stale = None
    if not reference["ready"]:
        problems.append("reference bring-up failed")
    else:
        converged = reference["dlev"]
        stale = min(converged + 3, 31)
        bench = LogicBench(dut)
        await bench.start(clock=False)
        plant = slice_class().from_table(table_for("tt"), seed=SEED)
        status = await bench.bring_up(plant, writes=[(DLEV, stale)])
        if bench.tap_jumps:
            problems.append(f"{len(bench.tap_jumps)} tap moves of more than one unit")
        if not status["ready"]:
            problems.append(f"not ready from dlev {stale}: {summary(status)}")
        else:
            moved = [abs(a - b) for a, b in zip(status["adapted_taps"], reference["adapted_taps"])]
            if max(moved) > 1:
                problems.append(f"taps {status['adapted_taps']} against {reference['adapted_taps']}")
            if abs(status["dlev"] - converged) > 1:
                problems.append(f"dlev {status['dlev']} against {converged}")
    record("dlev_stale", not problems, "; ".join(problems) or f"preset {stale}, {summary(status)}",
           seconds=round(time.time() - started, 1))


# ---------------------------------------------------------------------------
# Loops on in READY
# ---------------------------------------------------------------------------
DRIFT_SCALE = 1.03
DRIFT_WORDS = 4096


@cocotb.test()
async def loops_in_ready(dut):
    """In READY, a threshold made stale by 3 codes and cells made 3 % slower must both be taken up."""
    started = time.time()
    bench, plant, reference = await normal_bringup(dut, "loops_in_ready", "tt", report=False)
    problems = []
    status = reference
    converged = reference["dlev"]
    if not reference["ready"]:
        problems.append(f"reference bring-up failed: {summary(reference)}")
    elif not (hasattr(plant, "replica_scale") and hasattr(plant, "main_scale")):
        problems.append("the plant has no replica_scale and main_scale to drift")
    else:
        await bench.write(DLEV, min(converged + 3, 31))
        plant.replica_scale *= DRIFT_SCALE
        plant.main_scale *= DRIFT_SCALE
        await bench.run_words(DRIFT_WORDS)
        status = await bench.status()
        if not status["ready"]:
            problems.append(f"left READY: {summary(status)}")
        if abs(status["dlev"] - converged) > 1:
            problems.append(f"dlev {status['dlev']} against {converged}")
        if reference["dcode_rep"] - status["dcode_rep"] < 2:
            problems.append(f"replica code {reference['dcode_rep']} to {status['dcode_rep']}, expected 2 or more lower")
        if abs(status["dcode_main"] - status["dcode_rep"]) > 1:
            problems.append(f"main code {status['dcode_main']} did not follow replica code {status['dcode_rep']}")
    if bench.tap_jumps:
        problems.append(f"{len(bench.tap_jumps)} tap moves of more than one unit")
    record("loops_in_ready", not problems, "; ".join(problems) or
           f"rep {reference['dcode_rep']} to {status['dcode_rep']}, main {status['dcode_main']}, "
           f"dlev {converged} preset {min(converged + 3, 31)} back to {status['dlev']}, "
           f"{status['errors'] - reference['errors']} errors after the step", seconds=round(time.time() - started, 1))
