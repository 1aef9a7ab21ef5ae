"""Tests of scripts/probes.py, which finds a role's transistors in an ngspice listing."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import probes  # noqa: E402

LISTING = Path(__file__).parent / "cases" / "probes_listing.txt"
DRIVER = "@m.xdut.xdriver.{}.msky130_fd_pr__{}_g5v0d10v5[id]"


def settings(text):
    return dict(line[4:].split(" = ", 1) for line in text.splitlines() if line.startswith("set "))


def test_fingers_signed_by_orientation():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mp=pfet:n1:out:vin"]))
    first, second = DRIVER.format("x7", "pfet"), DRIVER.format("x3", "pfet")
    assert found["mp_saves"] == f"( {first} {second} )"
    assert found["mp_sum"] == f'"( {first} - {second} )"'


def test_first_finger_swapped():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mp=pfet:n1:vin:out"]))
    first, second = DRIVER.format("x7", "pfet"), DRIVER.format("x3", "pfet")
    assert found["mp_sum"] == f'"( - {first} + {second} )"'


def test_type_and_gate_pick_the_device():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mn=nfet:n2:out:vss"]))
    assert found["mn_sum"] == f'"( {DRIVER.format("x4", "nfet")} )"'


def test_plain_mosfet_with_continuation():
    found = settings(probes.probes(LISTING, "xdut", ["top=plain_p:bias1:out:vin"]))
    assert found["top_sum"] == '"( @m.xdut.mplain[id] )"'


@pytest.mark.parametrize("path, role", [
    ("xdut.xdriver", "mb=pfet:bth:in:vin"),
    ("xdut.xdriver", "mp=nfet:n1:out:vin"),
    ("xdut.xmissing", "mp=pfet:n1:out:vin"),
    ("xdut.xdriver", "mp=pfet,n1,out,vin"),
    ("xdut.xdriver", "mp=pfet:n1:out"),
])
def test_missing_or_garbled_fails(path, role):
    with pytest.raises(probes.ProbeError):
        probes.probes(LISTING, path, [role])


def test_command_fails_without_output(tmp_path):
    output = tmp_path / "probes.txt"
    output.write_text("stale\n")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "probes.py"), str(LISTING), str(output),
                           "xdut.xdriver", "mp=pfet:n1:out:vin", "mb=pfet:bth:in:vin"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "bth" in done.stderr
    assert not output.exists()


def test_command_fails_on_missing_or_empty_listing(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\tlisting\n\n")
    for listing in (tmp_path / "none.txt", empty):
        done = subprocess.run([sys.executable, str(ROOT / "scripts" / "probes.py"), str(listing),
                               str(tmp_path / "out.txt"), "xdut", "mp=pfet:n1:out:vin"], capture_output=True)
        assert done.returncode != 0
