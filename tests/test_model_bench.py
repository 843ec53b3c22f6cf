import re
import shutil
from pathlib import Path

import pytest

from aster import model, model_bench

ROOT = Path(__file__).resolve().parents[1]


def copy_of_top(tmp_path, edit=None):
    folder = tmp_path / "circuit"
    shutil.copytree(ROOT / "circuit", folder)
    path = folder / "aster_bank.sp"
    if edit:
        path.write_text(edit(path.read_text()))
    return path


def names(text):
    return [line.split()[0] for line in text.splitlines()[1:-1]]


def test_wiring_falls_to_its_block_port():
    groups = model_bench.Circuit().groups
    assert names(groups["degeneration"][1]) == ["xls"]
    assert set(names(groups["gate_chain"][1])) == {"xlg_d", "xlg_c", "xlg_b", "xlg_a", "xswitch", "xwire_rfin", "xwire_lgout"}
    assert set(names(groups["tank"][1])) == {"xl_lo", "xl_hi", "xrcap_lo", "xrcap_hi", "xrq_lo", "xrq_hi"} | {
        f"xcfeed_{side}_{part}" for side in ("lo", "hi") for part in "abcd"} | {"xrfeed_lo", "xrfeed_hi"}
    assert set(names(groups["output"][1])) == {"xwire_outint", "xwire_test_out"}


def test_a_changed_coil_reaches_the_model(tmp_path):
    path = copy_of_top(tmp_path, lambda text: text.replace("xls DEG VSS_RF coil l=0.2n", "xls DEG VSS_RF coil l=1.5n"))
    assert "l=1.5n" in model_bench.Circuit(path).groups["degeneration"][1]


def test_wiring_on_casc_fails(tmp_path):
    path = copy_of_top(tmp_path, lambda text: text.replace(
        "xwire_lgout LG_OUT VSS_RF cparasitic c=10f", "xwire_lgout LG_OUT VSS_RF cparasitic c=10f\nxwire_casc CASC VSS cparasitic c=10f"))
    with pytest.raises(model_bench.BenchError, match="CASC"):
        model_bench.Circuit(path)


def test_wiring_across_two_blocks_fails(tmp_path):
    path = copy_of_top(tmp_path, lambda text: text.replace(
        "xwire_lgout LG_OUT VSS_RF cparasitic c=10f", "xwire_lgout LG_OUT DEG cparasitic c=10f"))
    with pytest.raises(model_bench.BenchError, match="gate_chain and the degeneration"):
        model_bench.Circuit(path)


def test_decoupling_between_the_supplies_is_left_out():
    lines = [line for _, text in model_bench.Circuit().groups.values() for line in text.splitlines()]
    assert not [line for line in lines if line.startswith(("xrdecap", "xdecap"))]


def test_wiring_on_a_net_of_its_own_fails(tmp_path):
    path = copy_of_top(tmp_path, lambda text: text.replace(
        "xwire_outint OUT_INT VSS cparasitic c=15f", "xwire_outint OUT_INTERNAL VSS cparasitic c=15f"))
    with pytest.raises(model_bench.BenchError, match="xwire_outint in aster_bank reaches no block port"):
        model_bench.Circuit(path)


def test_missing_amplifier_fails(tmp_path):
    path = copy_of_top(tmp_path, lambda text: text.replace("aster_amplifier", "aster_core"))
    with pytest.raises(model_bench.BenchError, match="aster_amplifier"):
        model_bench.Circuit(path)


def test_missing_top_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="cannot read"):
        model_bench.Circuit(tmp_path / "nothing.sp")


def test_failed_simulation_raises(tmp_path):
    deck = "broken deck\nv1 a 0 1\nx1 a 0 nokit\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(model_bench.BenchError, match="ngspice failed"):
        model_bench.simulate(tmp_path, "broken", deck)


def test_library_holds_the_transistor_sequencer(tmp_path):
    sequencer = tmp_path / "lna_sequencer.spice"
    sequencer.write_text(".subckt lna_sequencer A Y VDD VSS\nXU1 Y A VDD VSS sg13g2_inv_1\n.ends lna_sequencer\n")
    library = model_bench.Circuit(sequencer=sequencer).library()
    assert "XU1 Y A VDD VSS sg13g2_inv_1" in library
    assert library.index("lna_sequencer.spice") < library.index(".subckt aster_bank ")


def test_missing_sequencer_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="sequencer's netlist"):
        model_bench.Circuit(sequencer=tmp_path / "absent.spice").library()


def instance_nodes(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    return line.split()[1:-1]


def test_decks_wire_every_port(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, "/absent")
    circuit = model_bench.Circuit()
    bank = model_bench.Netlist(ROOT / "circuit" / "lna_cascode_bank.sp")
    band = model.BANDS[3]
    blocks = model_bench.blocks_deck(circuit, band, 1.2)
    two_tone = model_bench.two_tone_deck(circuit, band, 1.2, (5.15e9, 5.25e9), model.SETTLE, model.WINDOW)
    s21 = model_bench.s21_deck(band)
    assert len(instance_nodes(blocks, "xcascode")) == len(bank.subcircuit("lna_cascode_bank")[0])
    assert len(instance_nodes(two_tone, "xamplifier")) == len(circuit.netlist.subcircuit("aster_amplifier")[0])
    assert len(instance_nodes(s21, "xdut")) == len(circuit.netlist.subcircuit("aster_bank")[0])


def test_levels_put_the_whole_band_cascode_on_its_load():
    levels = dict(line.split()[1::2] for line in model_bench.levels(model.BANDS[2], 1.2).splitlines())
    on = {"en_3g5_n", "en_3g5_1_n", "en_3g5_2_n", "en_3g5_4_n"}
    assert {net for net, level in levels.items() if net.endswith("_n") and net != "det_en_n" and level == "0"} == on
    assert {net for net, level in levels.items() if not net.endswith("_n") and level == "1.2"} == {"en_3g5", "buf_hi_en"}
    assert levels["det_en_n"] == "1.2"
    assert len(levels) == 4 + 16 + 4


def test_segment_widths_come_from_the_cascode_bank(tmp_path):
    for band in model.BANDS:
        widths = model_bench.segment_widths()[band.name]
        assert widths[4] / widths[2] == pytest.approx(2)
        assert 0 < widths[0] <= widths[1] <= widths[2] / 2

    path = copy_of_top(tmp_path).parent / "lna_cascode_bank.sp"
    text = path.read_text()
    path.write_text(re.sub(r"(?m)^(xm3g5_0 LOAD_HI g3g5 CASC VSS sg13_lv_nmos w=)\S+", r"\g<1>5.5u", text))
    assert model_bench.segment_widths(path)["3g5"][0] == pytest.approx(5.5e-6)

    path.write_text(text.replace("xm3g5_0 LOAD_HI g3g5 CASC", "xm3g5_0 LOAD_HI gate_3g5 CASC"))
    with pytest.raises(model_bench.BenchError, match="xm3g5_0"):
        model_bench.segment_widths(path)
