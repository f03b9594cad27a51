import pytest

from pecdac.core import netlist

CELL = ".subckt cell a b\nc1 a b 1f\n.ends\n"


class ReadError(ValueError):
    pass


def written(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


# SUBCIRCUIT BODIES

def test_cell_body_reads_ports_and_statements(tmp_path):
    path = written(tmp_path, "* title\n.subckt other x\nr1 x 0 1\n.ends\n" + CELL.replace("1f\n", "\n+ 1f\n"))
    found, ports, body, _ = netlist.cell_body(path, "CELL", ReadError)
    assert (found, ports) == (path, ["a", "b"])
    assert [words for _, words in body] == [["c1", "a", "b", "1f"]]


@pytest.mark.parametrize("text, message", [
    (CELL + CELL, "cell is defined twice"),
    (".subckt cell a b\n.subckt inner c\n.ends\n.ends\n", "a subckt inside cell"),
    (".subckt cell a b\nc1 a b 1f\n", "cell has no .ends"),
    (CELL.replace("cell", "other"), "has no subckt cell"),
    ("+ c1 a b 1f\n" + CELL, "a continuation line with nothing to continue"),
], ids=["twice", "nested", "unended", "absent", "continuation"])
def test_cell_body_refuses_a_garbled_netlist(tmp_path, text, message):
    with pytest.raises(ReadError, match=message):
        netlist.cell_body(written(tmp_path, text), "cell", ReadError)


def test_cell_body_refuses_a_missing_file(tmp_path):
    with pytest.raises(ReadError, match="is missing"):
        netlist.cell_body(tmp_path / "none.spice", "cell", ReadError)


# VALUES AND CAPACITORS

@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("2.5p", 2.5e-12), ("3meg", 3e6), ("4e-15", 4e-15),
                                         ("1.5ff", 1.5e-15)])
def test_spice_value_takes_the_suffix(text, value):
    assert netlist.spice_value(text, "here", ReadError) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["f", "1x", "1e999", ""])
def test_spice_value_refuses_a_garbled_value(text):
    with pytest.raises(ReadError, match="here"):
        netlist.spice_value(text, "here", ReadError)


def test_capacitor_in_femtofarads_and_refused_in_another_form():
    assert netlist.capacitor(["c1", "a", "b", "2f"], "here", ReadError) == ("a", "b", pytest.approx(2.0))
    with pytest.raises(ReadError, match="unparsed capacitor"):
        netlist.capacitor(["c1", "a", "b", "2f", "m=2"], "here", ReadError)
