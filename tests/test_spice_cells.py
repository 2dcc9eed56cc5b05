"""skacq.spice.idac_reference_diode: the DAC's reference diode read from the cell; cpu_line."""
import pytest

from skacq import spice

CELL = """* a cell
.subckt other a b
NPR a a s vdd pmos_lvt nfin=1 l=20n
.ends other
.subckt idac ib_dac code0 vbn vbp vdd vss
NPR ib_dac ib_dac sr vdd pmos_lvt nfin=300 l=20n asej={300*a_fin}   $ reference diode
RR vdd sr {120*res_scale}   $ its resistor
NB vbn ib_dac sb vdd pmos_lvt nfin=7 l=20n
.ends idac
"""


def _netlist(tmp_path, monkeypatch, text):
    p = tmp_path / "net.sp"
    p.write_text(text)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(p))


def test_reference_diode_known_answer(tmp_path, monkeypatch):
    _netlist(tmp_path, monkeypatch, CELL)
    assert spice.idac_reference_diode("ibd", "x") == [
        "NPx ibd ibd sx vdd pmos_lvt nfin=300 l=20n asej={300*a_fin}", "Rx vdd sx {120*res_scale}"]


def test_reference_diode_of_the_cell_itself(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    npr, rr = spice.idac_reference_diode("ib_dac")
    # the cell as drawn (spice/idac.sp): 27584 fins over 376.4 ohm x res_scale
    assert npr.startswith("NPdac ib_dac ib_dac sdac vdd pmos_lvt nfin=27584 l=20n ")
    assert "adej={27584*a_fin}" in npr
    assert rr == "Rdac vdd sdac {376.4*res_scale}"


def test_reference_diode_joins_a_continued_line(tmp_path, monkeypatch):
    _netlist(tmp_path, monkeypatch, CELL.replace("nfin=300 l=20n asej", "nfin=300\n+ l=20n asej"))
    assert spice.idac_reference_diode("ibd", "x")[0] == "NPx ibd ibd sx vdd pmos_lvt nfin=300 l=20n asej={300*a_fin}"


@pytest.mark.parametrize("text", [
    CELL.replace("RR vdd sr", "RX vdd sr"),             # no resistor
    CELL.replace("NPR ib_dac ib_dac", "NPR ib_dac code0"),  # not a diode
    CELL.replace("RR vdd sr", "RR vdd sq"),             # the resistor not on the diode's source
    CELL.replace(".subckt idac", ".subckt idacx"),      # no idac subcircuit
    CELL + CELL[CELL.index(".subckt idac"):],           # idac twice
    CELL.replace("RR vdd sr {120*res_scale}", "RR vdd sr {120*res_scale}\nRR vdd sr 5"),  # RR twice
])
def test_reference_diode_garbled(tmp_path, monkeypatch, text):
    _netlist(tmp_path, monkeypatch, text)
    with pytest.raises(spice.SpiceError):
        spice.idac_reference_diode("ibd")


def test_reference_diode_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.sp"))
    with pytest.raises(spice.SpiceError):
        spice.idac_reference_diode("ibd")


def test_cpu_line_form():
    line = spice.cpu_line("tt")
    assert line.startswith("# ") and line.endswith(" CPU s of simulation at tt")
    assert float(line.split()[1]) >= 0
