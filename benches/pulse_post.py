import os
from pathlib import Path

from sram10t import rawfile
from sram10t.pulse import energy, no_pulse, write_cycle

COLUMNS = 16
WRITES = {"normal": (1, 2), "stress": (3, 4)}


def figures(plot):
    time = plot.scale
    supply = float(plot["v(vdd)"].max())
    clock = plot["v(clk)"]
    cells = [plot[f"v(xr0c{column}.q)"] for column in range(COLUMNS)]
    cycles = {}
    after = 0.0
    for number in range(1, 5):
        cycles[number] = write_cycle(time, clock, plot["v(wwl0)"], plot["v(aen)"], plot["v(vddc0)"],
                                     cells, supply, after)
        after = cycles[number]["word_fall"]
    period = cycles[2]["clock_rise"] - cycles[1]["clock_rise"]

    found = {}
    for kind, numbers in WRITES.items():
        chosen = [cycles[number] for number in numbers]
        found[f"wwl_width_{kind}_ns"] = min(cycle["width"] for cycle in chosen) * 1e9
        found[f"t_flip_max_{kind}_ns"] = max(cycle["flip_max"] for cycle in chosen) * 1e9
        found[f"flip_margin_{kind}_ns"] = min(cycle["width"] - cycle["flip_max"] for cycle in chosen) * 1e9
    found["assist_lead_ns"] = min(cycle["assist_lead"] for cycle in cycles.values()) * 1e9
    found["vddc_settle_mv"] = max(cycle["settle"] for cycle in cycles.values()) * 1e3
    found["restore_lead_ns"] = min(cycle["restore_lead"] for cycle in cycles.values()) * 1e9
    found["write_end_ns"] = max(cycle["word_fall"] - cycle["clock_rise"] for cycle in cycles.values()) * 1e9
    found["high_phase_ns"] = period / 2 * 1e9

    # The fifth cycle is a read: neither pulse may open in it, nor at any CLK fall.
    read_start = cycles[4]["clock_rise"] + period
    windows = [(read_start, read_start + period * 0.95)]
    for cycle in cycles.values():
        low_start = cycle["clock_rise"] + period / 2 + 0.5e-9
        windows.append((low_start, low_start + period / 2 - 1e-9))
    quiet = all(no_pulse(time, plot[pulse], supply, start, stop)
                for start, stop in windows for pulse in ("v(wen)", "v(aen)"))
    found["stray_pulses"] = 0 if quiet else 1

    start = cycles[1]["clock_rise"]
    found["pulse_energy_write_fj"] = energy(time, plot["i(vpul)"], supply, start, start + period) * 1e15
    found["pulse_energy_read_fj"] = energy(time, plot["i(vpul)"], supply, read_start, read_start + period) * 1e15
    return found


def main():
    plot = rawfile.read_plot(Path(os.environ["SIGNOFF_DIR"]) / "pulse.raw", "transient")
    for name, value in figures(plot).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
