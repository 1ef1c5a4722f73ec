"""The reduction of the core's extraction: dummies out, parallel fingers merged, everything else kept."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("reduce_extraction", ROOT / "scripts" / "reduce_extraction.py")
reduce_extraction = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(reduce_extraction)


def elements(text):
    lines, report = reduce_extraction.reduce_netlist(text)
    return {line.split()[0]: line for line in lines if not line.startswith(".")}, report


def values(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_merged_with_their_junctions():
    found, report = elements((CASES / "core_extracted_fingers.sp").read_text())
    assert report == ["core: 2 dummies dropped, 5 transistor fingers as 3 devices"]
    # X1 is named from its tail, so its drain areas are the group's source areas
    outn = values(found["X0"])
    assert found["X0"].split()[1:4] == ["outn", "vin", "tail"]
    assert (outn["m"], outn["mult"]) == ("2", "2")
    assert float(outn["ad"]) == pytest.approx((3.48 + 6.96) / 2)
    assert float(outn["as"]) == pytest.approx((6.96 + 3.48) / 2)
    assert float(outn["pd"]) == pytest.approx((24.29 + 48.58) / 2)
    outp = values(found["X2"])
    assert (outp["m"], float(outp["ps"])) == ("2", pytest.approx(24.29))
    assert "m" not in values(found["X8"])


def test_everything_else_kept():
    found, _ = elements((CASES / "core_extracted_fingers.sp").read_text())
    assert set(found) == {"X0", "X2", "X6", "X7", "X8", "C0", "C1"}
    assert found["C1"] == "C1 outp tail 8.3f"


@pytest.mark.parametrize("damage", [
    lambda text: "+ w=1\n" + text,
    lambda text: text.replace(".ends", ""),
    lambda text: text.replace(".ends", ".subckt inner a\n.ends\n.ends"),
    lambda text: text.replace("w=9 l=1", "w=9 l=1 m=2"),
    lambda text: text.replace("ad=1.305", "ad=one"),
    lambda text: text.replace("w=9 l=1", "w9 l=1"),
    lambda text: text.replace("X8 tail nbias vssa vssa", "X8 tail nbias vssa"),
    lambda text: "* no subcircuit\nC0 a b 1f\n",
])
def test_garbled_netlist_fails(damage):
    with pytest.raises(reduce_extraction.ReduceError):
        reduce_extraction.reduce_netlist(damage((CASES / "core_extracted_fingers.sp").read_text()))
