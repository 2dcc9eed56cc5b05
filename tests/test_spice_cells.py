"""skacq.spice.cell_text and idac_reference_diode: the DAC's reference diode read from the cell."""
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
    cell = spice.cell_text("idac")
    fins = npr.split("nfin=")[1].split()[0]
    assert f"NPR ib_dac ib_dac sr vdd pmos_lvt nfin={fins} " in cell
    assert rr.split()[3] in cell


@pytest.mark.parametrize("text", [
    CELL.replace("RR vdd sr", "RX vdd sr"),             # no resistor
    CELL.replace("NPR ib_dac ib_dac", "NPR ib_dac code0"),  # not a diode
    CELL.replace("RR vdd sr", "RR vdd sq"),             # the resistor not on the diode's source
    CELL.replace(".subckt idac", ".subckt idacx"),      # no idac subcircuit
])
def test_reference_diode_garbled(tmp_path, monkeypatch, text):
    _netlist(tmp_path, monkeypatch, text)
    with pytest.raises(spice.SpiceError):
        spice.idac_reference_diode("ibd")


def test_cell_text_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.sp"))
    with pytest.raises(spice.SpiceError):
        spice.cell_text("idac")
