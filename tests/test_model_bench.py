import shutil
from pathlib import Path

import pytest

from aster import model_bench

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
    assert set(names(groups["tank"][1])) == {"xl_lo", "xl_hi", "xrcap_lo", "xrcap_hi", "xrq_lo", "xrq_hi",
                                            "xrfeed", "xcfeed_a", "xcfeed_b", "xcfeed_c", "xcfeed_d"}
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
