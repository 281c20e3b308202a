# ---------------------------------------------------------------------------
# model.py : model bench, block runs, link model and bring-up
# ---------------------------------------------------------------------------
import datetime
import json
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT     = Path(__file__).resolve().parents[1]

# This script's own folder comes first on the path and its name is the package's, so the project root
# takes its place before the package is imported.
sys.path[0] = str(ROOT)

from freda import spice                                     # noqa: E402
from freda import measure                                   # noqa: E402
from model import characterise, decks, evaluate, eye, link, offsets, plant  # noqa: E402

BRINGUP       = ROOT / "tb" / "bringup.py"
SLICER_SEEDS  = tuple(range(1, 13))
TAP_SEEDS     = tuple(range(1, 13))


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def bringup(table_path, folder):
    """One bring-up of the logic on the model, or None while the logic bench is not in the project."""
    if not BRINGUP.exists():
        return None
    out = folder / "bringup.json"
    done = subprocess.run([sys.executable, str(BRINGUP), "--table", str(table_path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "bringup.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not out.exists():
        raise spice.SimulationError(f"tb/bringup.py exited with {done.returncode} (log {folder / 'bringup.log'})")
    return json.loads(out.read_text())


def cpu_minutes():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main():
    started = time.time()
    corner = spice.corner()
    header, netlist = spice.header_and_netlist()
    folder = spice.run_folder()

    # block runs and table
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    generated_by = (f"benches/model.py through make model-tables (signoff sim signoff/freda.toml model --corner "
                    f"{corner['name']}), block runs of model/characterise.py on the schematic at revision "
                    f"{revision()}, {stamp}")
    table = characterise.build_table(corner, header, netlist, folder, generated_by)
    own = evaluate.model_codes(plant.Slice.from_table(table))
    table["ctle_code"] = own.ctle
    path = folder / f"model_{corner['name']}.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    reference = table["reference_code"]
    print(f"table: {path}")
    print(f"reference_code = {reference}")
    print(f"main_delay_ref_ps = {table['main_delay_ps'][reference]:.3f}")
    print(f"replica_two_cell_ref_ps = {table['replica_delay_ps'][reference]:.3f}")
    print(f"replica_large_signal_ps = {table['replica_large_signal']['two_cell_ps']:.3f}")
    print(f"pd_offset_sigma_mv = {table['pd_offset_sigma_mv']:.3f}")
    print(f"pd_offset_sigma_ps = {table['pd_offset_sigma_ps']:.3f}")
    print(f"pd_offset_samples = {table['pd_offset_samples']}")
    print(f"pd_hysteresis_mv = {table['pd_hysteresis_mv']:.2f}")

    # codes: the logic's on the model, else the model's own fit
    slice_ = plant.Slice.from_table(table)
    result = bringup(path, folder)
    if result is None:
        print("bring-up not run: tb/bringup.py is not in the project yet, so bringup_us is not measured and "
              "the codes below come from the model's own tap fit and the replica's lock code")
        codes = own
    else:
        print(f"bringup_us = {result['bringup_us']:.3f}")
        print(f"bring-up state: {result['state']}")
        codes = evaluate.Codes(own.ctle, result["dcode_main"], result["dcode_rep"], tuple(result["taps"]),
                               result["dlev"], "logic bring-up")
    print(f"codes from the {codes.source}")
    print(f"ctle_code = {codes.ctle}")
    print(f"dcode_main = {codes.dcode_main}")
    print(f"dcode_rep = {codes.dcode_rep}")
    for tap, code in enumerate(codes.taps):
        print(f"tap{tap}_code = {code}")
    print(f"dlev_code = {codes.dlev}")

    # noise, slicer offset and the taps' own offset at those codes
    with ThreadPoolExecutor(2) as pool:
        noise = pool.submit(spice.run, decks.noise_deck(header, netlist, codes.ctle,
                                                        dict(zip((0, 2, 3, 4), np.array(codes.taps)[[0, 2, 3, 4]])),
                                                        codes.dcode_main, corner["vdd"]), "noise", folder)
        slicer = pool.submit(offsets.comparator_offsets, header, netlist, "slicer", list(SLICER_SEEDS), 2 * link.UI,
                             folder)
        taps = pool.submit(offsets.tap_offsets, header, netlist, codes.taps, list(TAP_SEEDS), folder)
        noise_v = spice.measures(noise.result(), ["onoise_total"])["onoise_total"]
        slicer_offsets, _ = slicer.result()
        tap_offsets = taps.result()
    slicer_sigma = float(np.std(slicer_offsets, ddof=1))
    tap_sigma = float(np.std(tap_offsets, ddof=1))
    offset = 3 * float(np.hypot(slicer_sigma, tap_sigma))
    wander_v, dc_gain = evaluate.wander(slice_, codes)
    print(f"noise_mv = {noise_v * 1e3:.3f}")
    print(f"jitter_mui = {evaluate.JITTER_UI * 1e3:.1f}")
    print(f"slicer_offset_sigma_mv = {slicer_sigma * 1e3:.3f}")
    print(f"slicer_offset_samples = {len(SLICER_SEEDS)}")
    print(f"tap_offset_sigma_mv = {tap_sigma * 1e3:.3f}")
    print(f"tap_offset_samples = {len(TAP_SEEDS)}")
    print(f"offset_3sigma_mv = {offset * 1e3:.3f}")
    print(f"wander_mv = {wander_v * 1e3:.3f}")

    # eyes
    time_axis, pulse = slice_.pulse(codes.ctle, codes.dcode_main, codes.taps)
    found = eye.deterministic_eye(time_axis, pulse, measure.prbs7(127))
    statistical = eye.stat_eye(time_axis, pulse, noise_v, offset, wander_v, evaluate.JITTER_UI)
    timing, _ = evaluate.tap_timing(*slice_.shifted_pulses(codes.ctle, codes.dcode_main))
    cursor = float(np.max(pulse))
    print(f"eye_height_mv = {found.height * 1e3:.2f}")
    print(f"eye_width_ui = {found.width:.3f}")
    print(f"stat_height_mv = {statistical.height_mv:.2f}")
    print(f"margin_mv = {statistical.margin_mv:.2f}")
    print(f"margin_ui = {statistical.margin_ui:.3f}")
    print(f"tap_timing_ui = {timing:.4f}")
    print(f"cursor_mv = {cursor * 1e3:.2f}")
    print(f"dac_full_scale_mv = {table['dlev_threshold_mv'][-1] - table['dlev_threshold_mv'][0]:.2f}")
    print(f"run_minutes = {(time.time() - started) / 60:.2f}")
    print(f"cpu_minutes = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, characterise.CharacterisationError, offsets.OffsetError, link.LinkError,
            eye.EyeError, plant.PlantError, ValueError) as failure:
        print(f"model bench failed: {failure}")
        sys.exit(1)
