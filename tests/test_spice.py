import re
import subprocess

import pytest

from benches.sscg import spice
from benches.sscg.measure import MeasurementError

DECK = """title
.include corner.spice
.param band = 0
.PARAM vctrl=0.85
.param vctrl_low = 0.5
"""


def test_parameters_are_set_on_their_own_lines():
    text = spice.set_parameters(DECK, {"band": 7, "vctrl": 1.2})
    assert ".param band = 7\n" in text
    assert ".param vctrl = 1.2\n" in text
    assert ".param vctrl_low = 0.5" in text


def test_a_missing_parameter_fails():
    with pytest.raises(MeasurementError):
        spice.set_parameters(DECK, {"ratio": 16})


def test_a_twice_declared_parameter_fails():
    with pytest.raises(MeasurementError):
        spice.set_parameters(DECK + ".param band = 3\n", {"band": 1})


def test_mismatch_seed_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert spice.mismatch_seed() == 7
    monkeypatch.delenv("SIGNOFF_SEED")
    assert spice.mismatch_seed() == 0
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(MeasurementError):
        spice.mismatch_seed()


# XHIGH_PO STAND-IN

PASSIVES = """* res corner
.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*40.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.035,1)
.param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*300.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
"""


def header_text(folder, passives=PASSIVES, switch="0"):
    (folder / "parameters_res_high.spice").write_text(passives)
    return (f"* ss\n.param MC_PR_SWITCH={switch}\n.param corner_factor=1\n"
            f".include {folder}/parameters_fet_ss.spice\n.include {folder}/parameters_res_high.spice\n"
            ".temp 125\n.param vdd=1.71\n")


def sheet_of(line):
    match = re.fullmatch(r"\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{(\S+)\} \+ 0\*GAUSS\(0,0\.04,1\)", line)
    assert match, line
    return float(match[1])


def test_sheet_resistance_of_the_header_corner(tmp_path):
    assert spice.xhigh_po_sheet(header_text(tmp_path)) == pytest.approx(2300)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("{2000.0+", "{2k+"),
    lambda text: text.replace("sw_sky130_fd_pr__res_xhigh_po_rs", "sw_other_rs"),
    lambda text: text + ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2100.0+corner_factor*0.0}\n",
])
def test_a_garbled_corner_value_fails(tmp_path, garble):
    with pytest.raises(MeasurementError):
        spice.xhigh_po_sheet(header_text(tmp_path, garble(PASSIVES)))


def test_a_header_with_process_variation_or_no_passive_corner_fails(tmp_path):
    with pytest.raises(MeasurementError):
        spice.xhigh_po_sheet(header_text(tmp_path, switch="1"))
    with pytest.raises(MeasurementError):
        spice.xhigh_po_sheet(header_text(tmp_path).replace("parameters_res_high", "parameters_cap_high"))


def test_stand_in_is_the_kit_value_at_25_c():
    assert sheet_of(spice.xhigh_po_line(2300.0, 25)) == pytest.approx(2300, rel=1e-6)


@pytest.mark.parametrize("sheet, temp, factor", [
    (2000.0, 125, 1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2),        # 0.780
    (2000.0, -40, 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2),          # 1.172
    (2300.0, 125, 1 - 2.62e-3 * 100 + 2.7e-6 * 100 ** 2),        # 0.765
])
def test_stand_in_sign_and_size(sheet, temp, factor):
    assert sheet_of(spice.xhigh_po_line(sheet, temp)) == pytest.approx(sheet * factor, rel=1e-5)


@pytest.mark.parametrize("sheet", [float("nan"), -2000.0, 0.0, "2000"])
def test_stand_in_of_a_garbled_value_fails(sheet):
    with pytest.raises(MeasurementError):
        spice.xhigh_po_line(sheet, 125)


def test_header_at_another_temperature_carries_the_stand_in_once(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text(tmp_path))
    corner = spice.Corner("ss", 1.71, 125, header, header, tmp_path)
    assert "xhigh_po_rs" not in corner.at(-40, 1.89).header.read_text()
    cold = corner.with_xhigh_po_coefficient().at(-40, 1.89)
    again = spice.Corner("ss", 1.89, -40, cold.header, header, tmp_path).at(125, 1.71)
    for moved, temp in ((cold, -40), (again, 125)):
        lines = moved.header.read_text().splitlines()
        stand_ins = [line for line in lines if line.startswith(".param sw_sky130_fd_pr__res_xhigh_po_rs")]
        assert len(stand_ins) == 1 and lines[-1] == stand_ins[0]
        assert stand_ins[0] == spice.xhigh_po_line(2300.0, temp)
        assert f".temp {temp}" in lines
    assert corner.with_xhigh_po_coefficient().name == "ss"


def test_one_kit_resistor_moves_with_temperature(tmp_path):
    # The kit's xhigh_po w 1.41, l 10 at 1 V draws the same current at every temperature in ngspice; with the
    # stand-in it must fall by the body's coefficient, about -15% at -40 C and +28% at 125 C against 27 C.
    header = tmp_path / "header.spice"
    result = subprocess.run([str(spice.ROOT / "benches" / "corner_header"), "tt"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    header.write_text(result.stdout)
    corner = spice.Corner("tt", 1.8, 27, header, header, tmp_path)
    currents = {}
    for temp in (-40, 27, 125):
        deck = (f"one xhigh_po resistor\n.include {corner.with_xhigh_po_coefficient().at(temp, 1.8).header}\nV1 a 0 1\n"
                "XR a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10\n.control\nop\nprint -i(V1)\n.endc\n.end\n")
        (tmp_path / "deck.sp").write_text(deck)
        (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        found = re.findall(r"-i\(v1\) = (\S+)", run.stdout)
        assert run.returncode == 0 and len(found) == 1, run.stdout + run.stderr
        currents[temp] = float(found[0])
    assert currents[27] == pytest.approx(67.88e-6, rel=2e-3)
    assert currents[-40] / currents[27] == pytest.approx(0.850, abs=0.005)
    assert currents[125] / currents[27] == pytest.approx(1.275, abs=0.01)
