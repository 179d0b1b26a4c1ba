#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# delay.py  Inverter delay table against size and fan-out
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tools"))

from gmid import generated_line, model_header  # noqa: E402
from llaclk import measure, spice  # noqa: E402

BUILD      = ROOT / "build" / "tables"
TABLES     = ROOT / "doc" / "tables"

NFET_WIDTH = 0.42
PFET_WIDTH = 1.0
LENGTH     = 0.15
SIZES      = (1, 2, 4, 8)
FANOUTS    = (1, 2, 4, 8)
VDD        = 1.8

# Input edge 50 ps from 10 to 90 %, so the source ramp runs 62.5 ps end to end
INPUT_EDGE = 50e-12
RAMP       = INPUT_EDGE / 0.8
INPUT_RISE = 0.2e-9
INPUT_FALL = 1.2e-9
STOP       = 2.2e-9
MAX_STEP   = 0.5e-12


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header):
    lines = [
        "* inverter delay table",
        header.rstrip(),
        "",
        ".subckt delay_inverter in out vdd vss",
        "* Every size uses one finger, because in ngspice the kit's binned models give",
        "* wrong currents with nf above 1 at some widths (a 4 um pfet in 4 fingers",
        "* carries a quarter of its current).",
        ".param size=1",
        f"xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={{{PFET_WIDTH}*size}} l={LENGTH} nf=1 "
        f"ad={{0.29*{PFET_WIDTH}*size}} as={{0.29*{PFET_WIDTH}*size}} "
        f"pd={{2*({PFET_WIDTH}*size+0.29)}} ps={{2*({PFET_WIDTH}*size+0.29)}}",
        f"xn out in vss vss sky130_fd_pr__nfet_01v8 w={{{NFET_WIDTH}*size}} l={LENGTH} nf=1 "
        f"ad={{0.29*{NFET_WIDTH}*size}} as={{0.29*{NFET_WIDTH}*size}} "
        f"pd={{2*({NFET_WIDTH}*size+0.29)}} ps={{2*({NFET_WIDTH}*size+0.29)}}",
        ".ends",
        "",
        f"vsupply vdd 0 {VDD}",
        f"vinput in 0 pwl(0 0 {INPUT_RISE:.4g} 0 {INPUT_RISE + RAMP:.4g} {VDD} "
        f"{INPUT_FALL:.4g} {VDD} {INPUT_FALL + RAMP:.4g} 0)",
    ]

    # Drivers and their fan-out
    for size in SIZES:
        for fanout in FANOUTS:
            output = f"out_{size}_{fanout}"
            lines.append(f"xdrive_{size}_{fanout} in {output} vdd 0 delay_inverter size={size}")
            for load in range(fanout):
                lines.append(f"xload_{size}_{fanout}_{load} {output} "
                             f"far_{size}_{fanout}_{load} vdd 0 delay_inverter size={size}")

    outputs = " ".join(f"v(out_{size}_{fanout})" for size in SIZES for fanout in FANOUTS)
    lines += [
        ".option method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {MAX_STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        f"wrdata delay.txt v(in) {outputs}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def single(times, label):
    if times.size != 1:
        raise ValueError(f"{label}: {times.size} crossings, expected 1")
    return times[0]


def edge_times(time, voltage, edge, label):
    return [single(measure.crossings(time, voltage, fraction * VDD, edge), label)
            for fraction in (0.1, 0.5, 0.9)]


def rows(data):
    time = data["time"]
    input_rise = single(measure.crossings(time, data["v(in)"], 0.5 * VDD, "rise"), "in")
    input_fall = single(measure.crossings(time, data["v(in)"], 0.5 * VDD, "fall"), "in")

    table = []
    for size in SIZES:
        for fanout in FANOUTS:
            label = f"out_{size}_{fanout}"
            voltage = data[f"v({label})"]
            fall_10, fall_50, fall_90 = edge_times(time, voltage, "fall", label)
            rise_10, rise_50, rise_90 = edge_times(time, voltage, "rise", label)

            high_to_low = fall_50 - input_rise
            low_to_high = rise_50 - input_fall
            table.append((size, fanout,
                          0.5 * (high_to_low + low_to_high) * 1e12,
                          high_to_low * 1e12, low_to_high * 1e12,
                          (rise_90 - rise_10) * 1e12, (fall_10 - fall_90) * 1e12))
    return table


def write(table):
    path = TABLES / "inverter_delay.csv"
    with open(path, "w") as table_file:
        table_file.write(generated_line("delay.py"))
        table_file.write(
            f"# inverter nfet {NFET_WIDTH} um / pfet {PFET_WIDTH} um times size, "
            f"L {LENGTH} um nf 1, fan-out of its own size, input edges "
            f"{INPUT_EDGE * 1e12:g} ps 10-90 %, tt 27 C {VDD} V. "
            f"Delays at 50 %, slews 10-90 %, in ps\n")
        table_file.write("size,fanout,tpd_ps,tphl_ps,tplh_ps,rise_slew_ps,fall_slew_ps\n")
        for size, fanout, *times in table:
            table_file.write(f"{size},{fanout}," + ",".join(f"{value:.1f}" for value in times)
                             + "\n")
    return path


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="inverter delay against size and fan-out")
    parser.add_argument("--pdk-root", help="build the tt header from this PDK root")
    args = parser.parse_args()

    folder = BUILD / "inverter_delay"
    spice.run(deck(model_header(args.pdk_root)), folder, "inverter_delay")
    table = rows(spice.read_wrdata(folder / "delay.txt"))
    TABLES.mkdir(parents=True, exist_ok=True)
    print(write(table))


if __name__ == "__main__":
    main()
