#!/usr/bin/env python3
# Model bench
import argparse
import math
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches.corner import Corner, add_corner_arguments  # noqa: E402
from model import codes, stat  # noqa: E402
from model.link import start_bench  # noqa: E402

UI = codes.UNIT_INTERVAL
BATHTUB_TABLE = "bathtub.tsv"
BATHTUB_PLOT = os.path.join(ROOT, "doc", "bathtub.png")

# The loop on the model runs LOOP_CYCLES of CLK250 from reset while tracking LOOP_PPM, and
# its last SPREAD_CYCLES give the span of the data instants.
LOOP_CYCLES = 5500
SPREAD_CYCLES = 2000
LOOP_PPM = 200.0


def log(message):
    print(f"model: {message}", flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def cpu_seconds():
    """CPU time of this process and of every process it waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def write_bathtub(path, eye, link):
    """Bathtub as a table: delay after the launch, delay from the eye centre, BER."""
    with open(path, "w") as handle:
        handle.write(f"# corner {link.corner}, boost {link.boost}, model estimate with 1 mVrms at the pads "
                     f"({link.noise_v * 1e3:.2f} mVrms at the samplers) and {link.jitter_s * 1e12:.2f} ps rms RJ\n")
        handle.write(f"# walls at 1e-12: {eye.left_s:.6e} {eye.right_s:.6e} s\n")
        handle.write("delay_s\tfrom_centre_ui\tber\n")
        for phase, ber in zip(eye.phases_s, eye.ber):
            handle.write(f"{phase:.6e}\t{(phase - eye.centre_s) / UI:.5f}\t{ber:.6e}\n")


def read_bathtub(path):
    """Walls (s) and rows (delay, from centre in UI, BER) of a bathtub table."""
    if not os.path.isfile(path):
        raise SystemExit(f"model: no bathtub table at {path}; run `make eye MODEL=stat` first")
    walls = None
    rows = []
    with open(path) as handle:
        for line in handle:
            try:
                if line.startswith("# walls"):
                    walls = [float(value) for value in line.split(":")[1].split()[:2]]
                elif line.strip() and not line.startswith(("#", "delay_s")):
                    rows.append([float(value) for value in line.split("\t")])
            except (ValueError, IndexError):
                raise SystemExit(f"model: {path} holds a line that is no bathtub: {line.strip()}") from None
    if walls is None or len(walls) != 2 or not rows or any(len(row) != 3 for row in rows):
        raise SystemExit(f"model: {path} holds no complete bathtub")
    return walls, np.array(rows)


def draw_bathtub(folder, path=BATHTUB_PLOT):
    """Plot the bathtub that the bench left in folder."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = os.path.join(folder, BATHTUB_TABLE)
    walls, rows = read_bathtub(table)
    with open(table) as handle:
        title = handle.readline().lstrip("# ").strip()

    # print the eye's width and a coarse bathtub
    centre = 0.5 * (walls[0] + walls[1])
    print(f"model: {title}", flush=True)
    print(f"model: bathtub at 1e-12 from {(walls[0] - centre) / UI:+.3f} to {(walls[1] - centre) / UI:+.3f} UI "
          f"of the eye centre, {(walls[1] - walls[0]) / UI:.3f} UI wide", flush=True)
    for position, ber in rows[::8, 1:]:
        if abs(position) <= 0.6:
            print(f"model: bathtub {position:+.3f} UI: BER {ber:.2e}", flush=True)
    figure_, axes = plt.subplots(figsize=(6.4, 4.0))
    axes.semilogy(rows[:, 1], np.maximum(rows[:, 2], 1e-30), color="tab:blue", label="model estimate")
    axes.axhline(stat.TARGET_BER, color="tab:red", linestyle="--", linewidth=0.8, label="1e-12")
    axes.set_ylim(1e-20, 1)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("BER")
    axes.set_title(f"Bathtub, {title}", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure_.tight_layout()
    figure_.savefig(path, dpi=120)
    print(f"model: drew {os.path.relpath(path, ROOT)} from {table}", flush=True)


def print_bathtub(eye):
    """Coarse bathtub in the log, every 2 ps across the opening and its walls."""
    for phase, ber in zip(eye.phases_s[::8], eye.ber[::8]):
        position = (phase - eye.centre_s) / UI
        if abs(position) <= 0.6:
            log(f"bathtub {position:+.3f} UI: BER {ber:.2e}")


def loop_spread(link, link_path, folder, latency_cycles):
    """Earliest and latest data instants of the RTL loop on the model, on the bathtub's scale.

    The loop runs from reset while it tracks LOOP_PPM, with frames reaching the logic
    latency_cycles of CLK250 after they are sampled. Each data instant of its last
    SPREAD_CYCLES counts, so the span holds the loop's dither and any offset of its lock
    point from the eye centre.
    """
    from model import loop
    from model.receiver import replay

    result = loop.run(os.path.join(folder, "loop"), {"name": "dither", "link": link_path,
                                                     "cycles": LOOP_CYCLES, "ppm": LOOP_PPM,
                                                     "demux_latency": latency_cycles})
    trace = result["trace"]
    if len(trace["code"]) < LOOP_CYCLES:
        raise RuntimeError(f"the loop on the model stopped after {len(trace['code'])} cycles")
    low, high = replay(link, trace["code"], trace["phase_error_ui"], ppm=LOOP_PPM)
    earliest = link.eye_centre_s + low[-SPREAD_CYCLES:].min() * UI
    latest = link.eye_centre_s + high[-SPREAD_CYCLES:].max() * UI
    return earliest, latest, result["final"]


def main():
    parser = argparse.ArgumentParser(description="Sawrex model bench")
    parser.add_argument("--plot", metavar="FOLDER", help="draw doc/bathtub.png from a bench folder and stop")
    add_corner_arguments(parser)
    arguments = parser.parse_args()
    if arguments.plot:
        draw_bathtub(arguments.plot)
        return 0
    corner = Corner(arguments)

    # block runs, the link and its statistical eye
    started = start_bench(corner, "model", latency=True)
    if started is None:
        return 1
    link, eye, link_path = started
    latency = link.latency
    log(f"latency deck stress, judged on the same circuits by the demux bench: VCE peak "
        f"{latency['vce_peak_v']:.3f} V, lv peak {latency['lv_peak_v']:.3f} V")
    write_bathtub(os.path.join(corner.folder, BATHTUB_TABLE), eye, link)
    print_bathtub(eye)
    if math.isnan(eye.left_s):
        log("the bathtub never reaches 1e-12")

    # clock recovery on the model
    try:
        earliest, latest, final = loop_spread(link, link_path, corner.folder, latency["cycles"])
    except (RuntimeError, OSError, ValueError) as error:
        print(f"model: the loop on the model failed: {error}", file=sys.stderr, flush=True)
        return 1
    log(f"loop on the model at {LOOP_PPM:g} ppm with {latency['cycles']} CLK250 cycles of latency: "
        f"state {final['state']}, data instants from {(earliest - eye.centre_s) / UI:+.4f} to "
        f"{(latest - eye.centre_s) / UI:+.4f} UI "
        f"of the eye centre over its last {SPREAD_CYCLES} cycles")

    # figures
    figure("model_height_mv", link.eye_height_v * 1e3)
    figure("model_width_ui", link.eye_width_ui)
    figure("boost", link.boost)
    figure("centre_code", link.centre_code())
    figure("instant_ps", link.instant_s * 1e12)
    figure("aperture_ps", link.aperture_s * 1e12)
    figure("sensitivity_mv", link.sensitivity_v * 1e3)
    figure("noise_mv", link.noise_v * 1e3)
    figure("stat_height_mv", eye.height_v * 1e3)
    figure("stat_width_ui", eye.width_ui)
    figure("latency_ns", latency["latency_s"] * 1e9)
    figure("latency_cycles", latency["cycles"])
    figure("dither_ui", (latest - earliest) / UI)
    figure("timing_margin_ui", stat.timing_margin_ui(eye, earliest, latest))
    figure("vce_peak_v", link.block_figures["vce_peak_v"])
    figure("lv_peak_v", link.block_figures["lv_peak_v"])
    figure("cpu_s", cpu_seconds())
    return 0


if __name__ == "__main__":
    sys.exit(main())
