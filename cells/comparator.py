"""Types out the schematic cells/comparator.sch, the parked comparator, from the sizes below."""

from pathlib import Path

import sheet
from sheet import HEAD, SHEET, mos

SIZES = {
    "unit_w": 1, "unit_l": 1,
    "pair_w": 150, "pair_l": 1.28,
    "tail_units": 11, "keep_units": 1,
    "sink_units": 13, "sink_unit_w": 6.86, "sink_l": 3,
    "replica_units": 3, "parked_feed_units": 1,
    "cascode_w": 10, "cascode_l": 0.5,
    "load_kohm": 50, "load_w": 0.69,
    "tail_feed_l": 2, "tail_diode_w": 1, "tail_diode_l": 2,
    "second_tail_w": 11.4, "second_tail_l": 2,
    "second_w": 4, "second_l": 0.5,
    "second_kohm": 45,
    "out_tail_w": 12.7, "out_tail_l": 2,
    "out_pair_w": 2, "out_pair_l": 0.5,
    "mirror_w": 2, "mirror_l": 0.5, "mirror_model": "pfet_01v8_lvt",
    "down_diode_w": 1,
    "ratio": 2,
    "shift_kohm": 110,
    "ready_l": 12, "ready_cap_w": 3,
    "sharp_p_w": 1, "sharp_p_l": 0.35, "sharp_p_model": "pfet_01v8_lvt", "sharp_n_w": 0.42,
    "copy_switch_w": 4,
}


def resistor_length(kohm, width):
    # The kit narrows the body below w = 0.69, so size on its effective width.
    width = width - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD * (1.0 + 0.156) / (width + 0.156)
    return round((kohm * 1e3 - head) * width / SHEET - 0.247, 2)


def netlist(s):
    sink_w = round(s["sink_units"] * s["sink_unit_w"], 2)
    replica_w = round(s["replica_units"] * s["sink_unit_w"], 2)
    load_l = resistor_length(s["load_kohm"], s["load_w"])
    second_l = resistor_length(s["second_kohm"], s["load_w"])
    ratio = s["ratio"]
    mirror = s["mirror_model"]
    pair_area = s["pair_w"] * s["pair_l"]
    lines = [
        ".subckt comparator inp inn out ibias park core_on core_off vdd vss",
        "",
        "* IDLE CONTROL",
        mos("idle_p1", "idle_stack", "park", "vdd", "vdd", "pfet_01v8_hvt", 0.42, 0.15),
        mos("idle_p2", "idle_b", "core_off", "idle_stack", "vdd", "pfet_01v8_hvt", 0.42, 0.15),
        mos("idle_n1", "idle_b", "park", "vss", "vss", "nfet_01v8", 0.5, 16,
            "weak, so that a comparator parks about 6 ns after its own trip and its set pulse outlasts the latch toggle"),
        mos("idle_n2", "idle_b", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("idle_inv_p", "idle", "idle_b", "vdd", "vdd", "pfet_01v8_hvt", 0.84, 0.15),
        mos("idle_inv_n", "idle", "idle_b", "vss", "vss", "nfet_01v8", 0.42, 1, "long, since it holds the supply in power-down"),
        "",
        "* WAKE DELAY",
        "* out is held low until the stages have settled after park falls, since the",
        "* fold nodes climb from ground and the later stages are undecided meanwhile.",
        mos("ready_p", "ready", "idle", "vdd", "vdd", "pfet_01v8_lvt", 0.42, s["ready_l"], "about 30 ns at tt"),
        mos("ready_n", "ready", "idle", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("ready_cap", "vss", "ready", "vss", "vss", "nfet_01v8", s["ready_cap_w"], s["ready_cap_w"], "MOS capacitor"),
        "",
        "* BIAS",
        mos("diode", "ibias", "ibias", "vdd", "vdd", "pfet_01v8", s["unit_w"], s["unit_l"], "one unit, 1.1 uA"),
        mos("power_ibias", "ibias", "core_on", "vdd", "vdd", "pfet_01v8_hvt", 1, 0.15),
    ]
    for index in range(s["replica_units"]):
        drain = "sink_gate" if index < s["parked_feed_units"] else "feed_switched"
        lines.append(mos(f"sink_feed{index + 1}", drain, "ibias", "vdd", "vdd", "pfet_01v8", s["unit_w"], s["unit_l"]))
    lines.append(mos("feed_switch", "sink_gate", "idle", "feed_switched", "vdd", "pfet_01v8_hvt", 2, 0.15,
                     "one feed while parked, so the line rests low and the drains' kick at wake lifts it back"))
    lines += [
        mos("replica", "sink_gate", "sink_gate", "vss", "vss", "nfet_01v8", replica_w, s["sink_l"],
            f"{s['replica_units']} units while active, so the drains moving with the ramp barely lift the line"),
        mos("tail_feed", "tail_gate", "ibias", "vdd", "vdd", "pfet_01v8", s["unit_w"], s["tail_feed_l"], "half a unit, to save parked current"),
        mos("tail_diode", "tail_gate", "tail_gate", "vss", "vss", "nfet_01v8", s["tail_diode_w"], s["tail_diode_l"],
            "half a unit for the tails of the later stages"),
        "",
        "* TAIL",
        mos("tail_keep", "cascode_gate", "ibias", "vdd", "vdd", "pfet_01v8", s["unit_w"], s["unit_l"], "stays on while parked, so the tail moves little at wake"),
        f"xshift cascode_gate tail vss sky130_fd_pr__res_high_po w={s['load_w']:g} l={resistor_length(s['shift_kohm'], s['load_w']):g}   $ lifts the cascode gates {s['shift_kohm'] * 1.1:.0f} mV above the tail",
    ]
    for index in range(s["tail_units"] - s["keep_units"]):
        lines.append(mos(f"tail{index + 1}", "tail_switched", "ibias", "vdd", "vdd", "pfet_01v8", s["unit_w"], s["unit_l"]))
    lines += [
        mos("tail_switch", "tail", "idle", "tail_switched", "vdd", "pfet_01v8_hvt", 8, 0.15),
        "",
        "* INPUT PAIR",
        mos("inp", "drain_a", "inp", "tail", "tail", "pfet_01v8_lvt", s["pair_w"], s["pair_l"], f"{pair_area:g} um2 for 1.1 mV of pair offset"),
        mos("inn", "drain_b", "inn", "tail", "tail", "pfet_01v8_lvt", s["pair_w"], s["pair_l"]),
        "",
        "* SINKS AND CASCODES",
        mos("sink_a", "drain_a", "sink_gate", "vss", "vss", "nfet_01v8", sink_w, s["sink_l"],
            f"{s['sink_units']} units against {s['tail_units']}, so the ramp-side sink takes the whole tail near 0.1 V"),
        mos("sink_b", "drain_b", "sink_gate", "vss", "vss", "nfet_01v8", sink_w, s["sink_l"]),
        mos("cascode_a", "fold_a", "cascode_gate", "drain_a", "vss", "nfet_01v8_lvt", s["cascode_w"], s["cascode_l"],
            "gates ride on the tail, so the input drains follow the ramp"),
        mos("cascode_b", "fold_b", "cascode_gate", "drain_b", "vss", "nfet_01v8_lvt", s["cascode_w"], s["cascode_l"]),
        "",
        "* FOLD LOADS",
        mos("load_switch", "load_top", "idle", "vdd", "vdd", "pfet_01v8_hvt", 8, 0.15),
        f"xload_a load_top fold_a vss sky130_fd_pr__res_high_po w={s['load_w']:g} l={load_l:g}   $ narrow, to keep the poly's capacitance off the fold node",
        f"xload_b load_top fold_b vss sky130_fd_pr__res_high_po w={s['load_w']:g} l={load_l:g}",
        "",
        "* SECOND STAGE",
        mos("second_tail", "second_tail", "tail_gate", "vss", "vss", "nfet_01v8", s["second_tail_w"], s["second_tail_l"]),
        mos("second_a", "second_a", "fold_a", "second_tail", "vss", "nfet_01v8", s["second_w"], s["second_l"]),
        mos("second_b", "second_b", "fold_b", "second_tail", "vss", "nfet_01v8", s["second_w"], s["second_l"]),
        f"xsecond_load_a load_top second_a vss sky130_fd_pr__res_high_po w={s['load_w']:g} l={second_l:g}",
        f"xsecond_load_b load_top second_b vss sky130_fd_pr__res_high_po w={s['load_w']:g} l={second_l:g}",
        "",
        "* OUTPUT STAGE",
        mos("out_tail", "out_tail", "tail_gate", "vss", "vss", "nfet_01v8", s["out_tail_w"], s["out_tail_l"],
            "7.6 uA, so decide slews quickly to the high trip of sharp"),
        mos("out_pair_a", "down_mirror", "second_a", "out_tail", "vss", "nfet_01v8", s["out_pair_w"], s["out_pair_l"]),
        mos("out_pair_b", "up_gate", "second_b", "out_tail", "vss", "nfet_01v8", s["out_pair_w"], s["out_pair_l"]),
        mos("out_switch", "out_supply", "idle", "vdd", "vdd", "pfet_01v8_hvt", 8, 0.15,
            "every PMOS of the stage sits behind it, so its drop does not move the trip"),
        mos("up_diode", "up_gate", "up_gate", "out_supply", "out_supply", mirror, s["mirror_w"], s["mirror_l"]),
        mos("down_diode", "down_mirror", "down_mirror", "out_supply", "out_supply", mirror, s["mirror_w"], s["mirror_l"]),
        mos("copy_switch", "copy_source", "core_off", "out_supply", "vdd", "pfet_01v8_hvt", s["copy_switch_w"], 0.15,
            "cuts down_copy in power-down, where it would hold the supply"),
        mos("down_copy", "down_gate", "down_mirror", "copy_source", "out_supply", mirror, s["mirror_w"], s["mirror_l"]),
        mos("down_gate_diode", "down_gate", "down_gate", "down_source", "vss", "nfet_01v8", s["down_diode_w"], s["mirror_l"]),
    ]
    for index in range(ratio):
        reason = f"{ratio} copies of its diode, so both sides trip at the balance" if index == 0 else None
        lines.append(mos(f"pull_up{index + 1}", "decide", "up_gate", "out_supply", "out_supply", mirror, s["mirror_w"], s["mirror_l"], reason))
    for index in range(ratio):
        lines.append(mos(f"pull_down{index + 1}", "decide", "down_gate", "down_source", "vss", "nfet_01v8", s["down_diode_w"], s["mirror_l"]))
    lines += [
        mos("down_switch", "down_source", "idle_b", "vss", "vss", "nfet_01v8", 4, 0.15, "shared with its diode, like out_supply"),
        mos("park_decide", "decide", "idle_b", "vdd", "vdd", "pfet_01v8_hvt", 0.42, 0.15, "parks decide at its rest level, so waking gives no glitch"),
        "",
        "* OUTPUT BUFFER",
        mos("sharp_enable", "sharp_top", "idle", "vdd", "vdd", "pfet_01v8_hvt", 2 * s["sharp_p_w"], 0.15, "stacks sharp_p, which holds the supply in power-down"),
        mos("sharp_p", "sharp", "decide", "sharp_top", "vdd", s["sharp_p_model"], s["sharp_p_w"], s["sharp_p_l"],
            "lvt, so the trip sits high and moves less with the supply"),
        mos("sharp_n", "sharp", "decide", "vss", "vss", "nfet_01v8", s["sharp_n_w"], 0.15),
        mos("buffer_p1", "buffer", "sharp", "vdd", "vdd", "pfet_01v8", 0.84, 0.15),
        mos("buffer_p2", "buffer", "ready", "vdd", "vdd", "pfet_01v8", 0.42, 0.15),
        mos("buffer_n1", "buffer", "sharp", "buffer_stack", "vss", "nfet_01v8", 1, 0.15),
        mos("buffer_n2", "buffer_stack", "ready", "vss", "vss", "nfet_01v8", 1, 0.15),
        mos("out_p", "out", "buffer", "vdd", "vdd", "pfet_01v8_hvt", 1.5, 0.15),
        mos("out_n", "out", "buffer", "vss", "vss", "nfet_01v8", 0.84, 0.15),
        "",
        "* POWER-DOWN",
        mos("park_sink", "sink_gate", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_tail_gate", "tail_gate", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_tail", "tail", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_drain_a", "drain_a", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_drain_b", "drain_b", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_fold_a", "fold_a", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_fold_b", "fold_b", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_second_tail", "second_tail", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_out_tail", "out_tail", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
        mos("park_down_gate", "down_gate", "core_off", "vss", "vss", "nfet_01v8", 0.42, 0.15),
    ]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


DIRECTIONS = {"inp": "in", "inn": "in", "out": "out", "ibias": "in", "park": "in", "core_on": "in", "core_off": "in",
              "vdd": "inout", "vss": "inout"}
BANNER = "Generated by cells/comparator.py; edit the script, not this schematic."


if __name__ == "__main__":
    Path(__file__).with_suffix(".sch").write_text(sheet.draw(sheet.parse(netlist(SIZES)), DIRECTIONS, BANNER))
