import re
import sys
from pathlib import Path

import numpy as np
import pytest

from model import piphase, prbs
from sim import farend

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lane  # noqa: E402


def pins_for(codes):
    pins = {}
    for seg, code in enumerate(codes, start=1):
        pins.update({f"{name}_{seg}": level for name, level in piphase.code_levels(code).items()})
    return pins


def test_sent_bits_take_d0_first():
    assert lane.sent_bits([0b0000000001, 0b1000000000]) == [1] + [0] * 9 + [0] * 9 + [1]


def test_sent_bits_of_prbs_words():
    bits = [int(bit) for bit in prbs.prbs7(40)]
    words = [sum(bit << i for i, bit in enumerate(bits[n:n + 10])) for n in range(0, 40, 10)]
    assert lane.sent_bits(words) == bits


@pytest.mark.parametrize("codes", [[0, 4, 8], [31, 3, 7], [17, 21, 25]])
def test_codes_read_back_from_pins(codes):
    assert lane.recorded_codes(pins_for(codes)) == codes


@pytest.mark.parametrize("pin, level", [("piq2_1", 1), ("pit2_3", 1), ("piq1_2", 0)])
def test_garbled_pins_are_refused(pin, level):
    pins = pins_for([9, 13, 1])
    pins[pin] = level
    with pytest.raises(ValueError):
        lane.recorded_codes(pins)


def test_word_sources_change_each_bit_between_edges():
    words = [0b1, 0b10, 0b11]
    lines = lane.word_sources(words, first_edge=10e-9, vdd=1.8)
    bit0 = next(line for line in lines if line.startswith("Vdsrc0 "))
    numbers = [float(x) for x in re.findall(r"[-\d.e+]+", bit0.split("PWL(")[1])]
    times, levels = numbers[0::2], numbers[1::2]
    assert levels[0] == 1.8
    # bit 0 goes low for word 1, half a word period after the first edge
    assert times[levels.index(0.0)] == pytest.approx(10e-9 + 0.5 * lane.WORD_PERIOD + 100e-12)


def test_checker_agrees_with_the_sampler_on_a_flip(tmp_path):
    sent = [int(bit) for bit in prbs.prbs7(200)]
    bits = sent[20:180]
    bits[50] ^= 1
    decided = {"index": list(range(20, 180)), "bits": bits}
    assert lane.rtl_check_mismatches(decided, sent, tmp_path) == 0


def test_checker_needs_contiguous_bits(tmp_path):
    sent = [int(bit) for bit in prbs.prbs7(200)]
    decided = {"index": list(range(20, 60)) + list(range(61, 101)), "bits": sent[20:60] + sent[61:101]}
    with pytest.raises(ValueError):
        lane.rtl_check_mismatches(decided, sent, tmp_path)


def test_flip_in_the_checker_lock_bits_shows_as_a_mismatch(tmp_path):
    # the checker locks on a wrong state and then disagrees with the sampler
    sent = [int(bit) for bit in prbs.prbs7(200)]
    bits = sent[20:180]
    bits[2] ^= 1
    decided = {"index": list(range(20, 180)), "bits": bits}
    assert lane.rtl_check_mismatches(decided, sent, tmp_path) > 10


# supplies

SPICE = Path(__file__).resolve().parent.parent / "spice"

# supply pin of each block instance and the node it must reach
SUPPLY_NODES = {
    ("lane", "Xckin"): {"vddc": "vddc_ckin"},
    ("lane", "Xdiv5"): {"vddc": "vddc_serialiser"},
    ("lane", "Xser10"): {"vddc": "vddc_serialiser"},
    ("lane", "Xser10b"): {"vddc": "vddc_serialiser"},
    ("lane", "Xbias"): {"vddc": "vddc_interpolators"},
    **{("lane", f"Xseg{k}"): {"vddc_interpolator": "vddc_interpolators", "vddc_retime": "vddc_retime",
                              "vddc_predriver": "vddc_predrivers", "vdda": "vdda"} for k in (1, 2, 3)},
    ("segment", "Xpi"): {"vddc": "vddc_interpolator"},
    ("segment", "Xretime"): {"vddc": "vddc_retime"},
    ("segment", "Xselse"): {"vddc": "vddc_retime"},
    ("segment", "Xselso"): {"vddc": "vddc_retime"},
    **{("segment", name): {"vddc": "vddc_retime"} for name in ("Xmain", "Xmainb", "Xpost", "Xpostb", "Xbbpd", "Xbbdummy")},
    ("segment", "Xsst"): {"vddc": "vddc_predriver", "vdda": "vdda"},
    ("segment", "Xpadp"): {"vdda": "vdda"},
    ("segment", "Xpadn"): {"vdda": "vdda"},
}


def cards(text):
    """SPICE cards with continuation lines joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuits():
    """Ports and instances of every subcircuit in spice/."""
    found = {}
    for path in sorted(SPICE.glob("*.sp")):
        current = None
        for card in cards(path.read_text()):
            words = card.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = found[words[1]] = {"ports": ports, "instances": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "Xx":
                nodes = [word for word in words[1:] if "=" not in word]
                current["instances"].append((words[0], nodes[-1], nodes[:-1]))
    return found


def schedule():
    pins = pins_for([5, 9, 13])
    pins.update({f"{name}_{seg}": 0 for seg in (1, 2, 3) for name in lane.CONTROL_PINS if name not in pins})
    return [(0.0, pins)]


def test_every_block_draws_from_its_group():
    found = subcircuits()
    seen = set()
    for parent in ("lane", "segment"):
        for name, cell, nodes in found[parent]["instances"]:
            ports = found[cell]["ports"]
            assert len(nodes) == len(ports), name
            supplies = {port: node for port, node in zip(ports, nodes) if port.startswith("vdd")}
            assert supplies == SUPPLY_NODES[(parent, name)], name
            seen.add((parent, name))
    assert seen == set(SUPPLY_NODES)


def test_lane_supply_pins_are_the_bench_supplies():
    ports = subcircuits()["lane"]["ports"]
    assert [port for port in ports if port.startswith("vdd")] == [pin for _, _, pin in lane.SUPPLIES]
    instance = next(card for card in cards("\n".join(lane.lane_instance(schedule(), 1.8)))
                    if card.startswith("Xlane"))
    nodes = instance.split()[1:-1]
    assert len(nodes) == len(ports)
    assert {port: node for port, node in zip(ports, nodes) if port.startswith("vdd") or port == "vss"} == \
        {**{pin: pin for _, _, pin in lane.SUPPLIES}, "vss": "0"}


def test_lane_deck_drives_and_saves_each_supply(tmp_path):
    deck = lane.lane_deck(tmp_path, "post", "header.spice", "netlist.spice", 1.7, schedule(),
                          lane.steady_words(), 20e-9)
    lines = cards(deck.read_text())
    sources = {line.split()[0]: line.split()[1:] for line in lines if line.startswith("Vvdd")}
    assert sources == {f"V{pin}": [pin, "0", "1.7"] for _, _, pin in lane.SUPPLIES}
    saved = next(line for line in lines if line.startswith(".save")).split()[1:]
    assert [supply["current"] for supply in lane.supply_meta(1.7)] == \
        [f"i(v{pin})" for _, _, pin in lane.SUPPLIES]
    assert set(saved) >= {f"i(v{pin})" for _, _, pin in lane.SUPPLIES}
    # the logic side stands for the logic, so it has a source of its own
    logic = [line for line in lines if line.startswith("X") and "sky130_fd_sc_hd" in line]
    assert len(logic) == 23
    assert "Vlogic vdl 0 1.7" in lines
    for line in logic:
        nodes = line.split()[1:-1]
        assert nodes.count("vdl") == 2 and not any(node.startswith("vdd") for node in nodes), line


def test_only_a_deck_given_a_longer_step_takes_it(tmp_path):
    steps = {}
    for name, max_step in (("main", None), ("post", 40e-12)):
        deck = lane.lane_deck(tmp_path, name, "header.spice", "netlist.spice", 1.8, schedule(),
                              lane.steady_words(), 20e-9, max_step)
        steps[name] = [line for line in cards(deck.read_text()) if line.startswith(".tran")]
    assert steps == {"main": [".tran 10p 2.000000e-08"], "post": [".tran 10p 2.000000e-08 0 4.000000e-11"]}
    assert lane.POST_MAX_STEP == pytest.approx(40e-12)


def test_groups_add_up_to_the_lane_power():
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time}
    for number, supply in enumerate(lane.supply_meta(1.8), start=1):
        waves[supply["current"]] = np.full_like(time, -number * 1e-3)
    supplies = lane.supply_meta(1.8)
    by_group, by_rail = farend.group_power_mw(waves, supplies, [(2e-9, 8e-9)], lane.RAILS)
    assert by_group == pytest.approx({group: 1.8 * number for number, (group, _, _) in
                                      enumerate(lane.SUPPLIES, start=1)}, rel=1e-9)
    assert by_rail == pytest.approx({"vddc": 1.8 * 15, "vdda": 1.8 * 6}, rel=1e-9)
    assert sum(by_rail.values()) == pytest.approx(farend.mean_power_mw(waves, supplies, [(2e-9, 8e-9)]),
                                                  rel=1e-12)


def _word_clock(folder, rises_ns, vdd=1.8):
    time = np.arange(0, 20e-9, 10e-12)
    level = np.zeros_like(time)
    for rise in rises_ns:
        level[(time >= rise * 1e-9) & (time < rise * 1e-9 + 2e-9)] = vdd
    with open(folder / "ckw_timing.txt", "w") as handle:
        handle.write("time v(ckl) v(ckw) v(ld) v(ckd)\n")
        for t, v in zip(time, level):
            handle.write(f"{t:.6e} {v:.4e} {v:.4e} 0 0\n")


@pytest.mark.parametrize("rises", [[2.9, 6.9, 10.9, 14.9], [2.98, 6.9, 10.9, 14.9]])
def test_word_clock_edge_takes_the_first_edge_after_reset(tmp_path, rises):
    _word_clock(tmp_path, rises)
    assert lane.word_clock_edge(tmp_path, 1.8) == pytest.approx(rises[0] * 1e-9, abs=20e-12)


@pytest.mark.parametrize("rises", [[2.9, 6.9, 10.8, 14.9], [3.2, 6.9, 10.9, 14.9], [2.9, 6.9], [2.9, 8.9, 12.9, 16.9]])
def test_word_clock_edge_refuses_a_wrong_period(tmp_path, rises):
    _word_clock(tmp_path, rises)
    with pytest.raises(RuntimeError):
        lane.word_clock_edge(tmp_path, 1.8)


def test_check_window_spans_the_start_bits_checked_bits_and_guard():
    window = lane.check_window(10e-9, 127)
    assert window["t0"] == pytest.approx(12.5e-9)
    assert window["t1"] == pytest.approx(14.5e-9 + (8 + 127 + 6) * 400e-12)
    assert lane.check_window(10e-9, 40)["t1"] < window["t1"]


def test_analysis_meta_carries_the_part_and_codes():
    part = {"name": "main", "t0": 1e-9, "t1": 2e-9}
    meta = lane.analysis_meta([0, 1, 1], part, 1.8, [3, 7, 11], [11, 11, 11])
    assert meta["parts"] == [part]
    assert meta["sent"] == [0, 1, 1]
    assert meta["codes"] == [3, 7, 11] and meta["edge_codes"] == [11, 11, 11]
    assert [pair[0] for pair in meta["electrodes"]] == ["v(elp_1)", "v(elp_2)", "v(elp_3)"]
    assert {supply["volts"] for supply in meta["supplies"]} == {1.8}


# model against transistors

def test_largest_difference_of_known_skews():
    model = [21.8, 23.5, 24.9]
    transistors = [1.7, 3.2, 4.3]
    assert lane.largest_difference_ps(model, transistors) == pytest.approx(20.6)
    assert lane.largest_difference_ps(transistors, model) == pytest.approx(20.6)


@pytest.mark.parametrize("model, transistors, worst", [
    ([5.0, 1.0, 1.0], [1.0, 1.0, 1.0], 4.0),
    ([1.0, 1.0, 5.0], [1.0, 1.0, 1.0], 4.0),
    ([1.0, 1.0, 1.0], [5.0, 1.0, 1.0], 4.0),
    ([1.0, 1.0, 1.0], [1.0, 1.0, 5.0], 4.0),
    ([3.0, -2.0, 0.0], [1.0, 1.0, 0.5], 3.0),
    ([-2.0, 3.0, 0.0], [1.0, 1.0, 0.5], 3.0),
])
def test_largest_difference_in_either_order(model, transistors, worst):
    assert lane.largest_difference_ps(model, transistors) == pytest.approx(worst)


@pytest.mark.parametrize("model, transistors", [
    ([1.0, 2.0], [1.0, 2.0, 3.0]),
    ([], []),
    ([1.0, float("nan"), 3.0], [1.0, 2.0, 3.0]),
    ([1.0, 2.0, 3.0], [1.0, 2.0, float("inf")]),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]]),
])
def test_largest_difference_of_garbled_figures_fails(model, transistors):
    with pytest.raises(ValueError):
        lane.largest_difference_ps(model, transistors)


def test_largest_difference_of_missing_figures_fails():
    with pytest.raises((TypeError, ValueError)):
        lane.largest_difference_ps([1.0, None, 3.0], [1.0, 2.0, 3.0])
    with pytest.raises((TypeError, ValueError)):
        lane.largest_difference_ps(None, [1.0, 2.0, 3.0])


# segment 3 off its trained code, and the optical agreement

def test_no_option_runs_the_whole_lane():
    options = lane.parse_options([])
    assert options.segment3_offset is None
    assert options.pam4_at == []


@pytest.mark.parametrize("text, corners", [("tt", ["tt"]), ("ss,ff", ["ss", "ff"]), ("ss_cold,", ["ss_cold"])])
def test_pam4_at_option(text, corners):
    assert lane.parse_options(["--pam4-at", text]).pam4_at == corners


@pytest.mark.parametrize("text, offset", [("2", 2), ("-2", -2), ("5", 5)])
def test_segment3_offset_option(text, offset):
    assert lane.parse_options(["--segment3-offset", text]).segment3_offset == offset


@pytest.mark.parametrize("arguments", [["--segment3-offset", "two"], ["--segment3-offset", "0"],
                                       ["--segment3-offset", "32"], ["--segment3-offset"], ["--offset", "2"],
                                       ["--pam4-at", "tt;ss"], ["--pam4-at", "tt", "--segment3-offset", "2"]])
def test_garbled_option_is_refused(arguments):
    with pytest.raises(SystemExit):
        lane.parse_options(arguments)


@pytest.mark.parametrize("offset, code", [(2, 3), (-2, 31), (33, 2)])
def test_offset_moves_only_segment_three(offset, code):
    pins = pins_for([25, 29, 1])
    pins["post3_2"] = 1
    moved, moved_code = lane.offset_pins(pins, offset)
    assert moved_code == code
    assert lane.recorded_codes(moved) == [25, 29, code]
    assert {name: level for name, level in moved.items() if not name.endswith("_3")} == \
        {name: level for name, level in pins.items() if not name.endswith("_3")}
    assert lane.recorded_codes(pins) == [25, 29, 1]


@pytest.mark.parametrize("model, transistors, error", [(1.1, 1.0, 10.0), (0.9, 1.0, 10.0), (1.0, 1.1, 100 / 11),
                                                       (2.0, 1.0, 100.0), (1.0, 2.0, 50.0)])
def test_agreement_on_the_transistor_eye(model, transistors, error):
    assert lane.agreement_pct(model, transistors) == pytest.approx(error)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (1.0, -0.5), (float("nan"), 1.0), (1.0, float("inf"))])
def test_agreement_on_a_closed_or_garbled_eye_fails(model, transistors):
    with pytest.raises(ValueError):
        lane.agreement_pct(model, transistors)


# the PAM4 mode's pins and cells

def lane_pins():
    instance = next(card for card in cards("\n".join(lane.lane_instance(schedule(), 1.8)))
                    if card.startswith("Xlane"))
    return dict(zip(subcircuits()["lane"]["ports"], instance.split()[1:-1]))


def test_lane_ports_take_pam4_and_serialiser_b_word_in_order():
    ports = subcircuits()["lane"]["ports"]
    assert ports[:28] == ["cki", "ckq", "ckib", "ckqb", "iref", "rst_div", "pam4"] + \
        [f"d{bit}" for bit in range(10)] + ["ckw"] + [f"db{bit}" for bit in range(10)]
    # every signal pin of the instance is the net of its own name
    assert {port: node for port, node in lane_pins().items() if port != "vss"} == \
        {port: port for port in ports if port != "vss"}


@pytest.mark.parametrize("pam4, level", [(0, "0"), (1, "1.8")])
def test_lane_instance_drives_the_mode_pin(pam4, level):
    lines = cards("\n".join(lane.lane_instance(schedule(), 1.8, pam4)))
    assert [line for line in lines if line.startswith("Vpam4")] == [f"Vpam4 pam4 0 {level}"]


@pytest.mark.parametrize("pam4", [2, -1, 0.5, None])
def test_lane_instance_refuses_a_mode_that_is_not_a_bit(pam4):
    with pytest.raises(ValueError):
        lane.lane_instance(schedule(), 1.8, pam4)


def test_serialiser_b_word_flops_are_held_at_zero_unless_given(tmp_path):
    deck = lane.lane_deck(tmp_path, "main", "header.spice", "netlist.spice", 1.8, schedule(),
                          lane.steady_words(), 20e-9)
    lines = cards(deck.read_text())
    flops = [line.split() for line in lines if line.startswith("Xwordb")]
    assert [(words[2], words[7]) for words in flops] == [(f"dsrcb{bit}", f"db{bit}") for bit in range(10)]
    assert "Vdb dsrcb 0 0" in lines
    assert {line for line in lines if line.startswith("Rdb")} == {f"Rdb{bit} dsrcb dsrcb{bit} 1k" for bit in range(10)}
    assert "Vpam4 pam4 0 0" in lines

    words_b = [0b1010101010, 0b0101010101]
    given = lane.word_sources(words_b, first_edge=10e-9, vdd=1.8, bus="db")
    deck = lane.lane_deck(tmp_path, "main", "header.spice", "netlist.spice", 1.8, schedule(),
                          lane.steady_words(), 20e-9, pam4=1, data_b=given)
    lines = cards(deck.read_text())
    assert "Vdb dsrcb 0 0" not in lines and "Vd dsrc 0 0" in lines
    assert sum(line.startswith("Vdsrcb") for line in lines) == 10
    assert "Vpam4 pam4 0 1.8" in lines


def test_serialiser_b_word_sources_take_their_own_nets():
    lines = lane.word_sources([0b1, 0b10], first_edge=10e-9, vdd=1.8, bus="db")
    bit0 = next(line for line in lines if line.startswith("Vdsrcb0 "))
    assert bit0.split()[1] == "dsrcb0"
    numbers = [float(x) for x in re.findall(r"[-\d.e+]+", bit0.split("PWL(")[1])]
    assert numbers[1] == 1.8 and numbers[-1] == 0.0
    assert not any(line.startswith("Vdsrc0 ") for line in lines)
    with pytest.raises(KeyError):
        lane.word_sources([0b1], first_edge=10e-9, vdd=1.8, bus="dc")


def instance(parent, name):
    found = subcircuits()
    _, cell, nodes = next(entry for entry in found[parent]["instances"] if entry[0] == name)
    return dict(zip(found[cell]["ports"], nodes))


def test_segments_take_serialiser_a_but_segment_3_in_pam4_mode():
    a, b = instance("lane", "Xser10"), instance("lane", "Xser10b")
    assert (a["ck"], b["ck"]) == ("cks", "cksb") and a["ld"] == b["ld"] == "ld"
    assert [b[f"d{bit}"] for bit in range(10)] == [f"db{bit}" for bit in range(10)]
    for k, sel in ((1, "vss"), (2, "vss"), (3, "pam4")):
        segment = instance("lane", f"Xseg{k}")
        assert (segment["se_a"], segment["so_a"]) == (a["se"], a["so"])
        assert (segment["se_b"], segment["so_b"]) == (b["se"], b["so"])
        assert segment["sel"] == sel
    assert len({a["se"], a["so"], b["se"], b["so"]}) == 4
    for select, stream in (("Xselse", "se"), ("Xselso", "so")):
        pins = instance("segment", select)
        assert (pins["a"], pins["b"], pins["s"]) == (f"{stream}_a", f"{stream}_b", "sel")
        assert instance("segment", "Xretime")[stream] == pins["y"]


def test_clock_input_loads_every_phase_equally_and_gates_only_b():
    found = subcircuits()
    firsts = {"ckin_first": 1, "ckin_buf": 1, "ckin_gated": 1}
    loads = {}
    for name, cell, nodes in found["ckin"]["instances"]:
        pins = dict(zip(found[cell]["ports"], nodes))
        loads[pins["a"]] = loads.get(pins["a"], 0) + firsts[cell]
    assert loads == {"cki": 6, "ckq": 6, "ckib": 6, "ckqb": 6}
    assert (instance("ckin", "Xcks")["en"], instance("ckin", "Xcksb")["en"]) == ("vddc", "pam4")
    assert {instance("ckin", name)["y"] for name in ("Xcks", "Xcksb")} == {"cks", "cksb"}


LIBRARY = """* a small library
.subckt cell_a a y vdd vss
M1 y a vss vss nfet W=1 L=0.15
.ends
.SUBCKT cell_b a y vdd vss
M1 y a vdd vdd pfet W=2 L=0.15
.ENDS
.subckt cell_c a y vdd vss
.ends
"""


def test_library_cells_keep_only_the_named_definitions():
    text = lane.library_cells(LIBRARY, ["cell_c", "CELL_B"])
    assert text.splitlines() == [".SUBCKT cell_b a y vdd vss", "M1 y a vdd vdd pfet W=2 L=0.15", ".ENDS",
                                 ".subckt cell_c a y vdd vss", ".ends"]


def test_library_cells_refuse_a_missing_cell():
    with pytest.raises(ValueError, match="cell_d"):
        lane.library_cells(LIBRARY, ["cell_a", "cell_d"])


@pytest.mark.parametrize("text", [".subckt cell_a a y\nM1 y a 0 0 nfet\n",
                                  ".subckt cell_a a y\n.subckt cell_b a y\n.ends\n.ends\n"])
def test_library_cells_refuse_an_unended_definition(text):
    with pytest.raises(ValueError):
        lane.library_cells(text, ["cell_a"])


def test_kit_cells_of_a_missing_library_fail(tmp_path):
    with pytest.raises(RuntimeError):
        lane.kit_cells(tmp_path, library=tmp_path / "absent.spice")


def test_lane_decks_include_the_kit_cells_alone(tmp_path):
    library = tmp_path / "library.spice"
    library.write_text("\n".join(f".subckt {name} a y\n.ends" for name in lane.KIT_CELLS + ["other_cell"]) + "\n")
    copy = lane.kit_cells(tmp_path, library=library).read_text()
    assert all(f".subckt {name} " in copy for name in lane.KIT_CELLS)
    assert "other_cell" not in copy


def test_power_split_names_each_group_and_rail(capsys):
    lane.print_power_split("pam4_", {"ckin": 13.29, "outputs": 70.57}, {"vddc": 49.15})
    assert capsys.readouterr().out.splitlines() == ["pam4_power_ckin_mw = 13.29", "pam4_power_outputs_mw = 70.57",
                                                    "pam4_power_vddc_mw = 49.15"]
