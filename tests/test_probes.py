"""Tests of scripts/probes.py, which finds a role's transistors in an ngspice listing."""

import os
import re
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


def test_fingers_of_both_orientations_add():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mp=pfet:n1:out:vin"]))
    first, second = DRIVER.format("x7", "pfet"), DRIVER.format("x3", "pfet")
    assert found["mp_saves"] == f"( {first} {second} )"
    assert found["mp_sum"] == f'"( abs({first}) + abs({second}) )"'


def test_role_nets_in_either_order():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mp=pfet:n1:vin:out"]))
    first, second = DRIVER.format("x7", "pfet"), DRIVER.format("x3", "pfet")
    assert found["mp_sum"] == f'"( abs({first}) + abs({second}) )"'


def test_swapped_finger_on_kit_models(tmp_path):
    # Two equal fingers, one drawn with drain and source swapped, on the kit's BSIM4 models:
    # the role's sum must be the current that both deliver into out, not their difference.
    deck = (Path(__file__).parent / "cases" / "probes_kit_fingers.sp").read_text()
    deck = deck.replace("PDK_ROOT", os.environ["PDK_ROOT"])
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "ROOT": str(ROOT)})
    values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    assert "mp_ua" in values and "out_ua" in values, done.stdout[-2000:] + done.stderr[-2000:]
    assert float(values["out_ua"]) > 20
    assert float(values["mp_ua"]) == pytest.approx(float(values["out_ua"]), rel=1e-3)


def test_type_and_gate_pick_the_device():
    found = settings(probes.probes(LISTING, "xdut.xdriver", ["mn=nfet:n2:out:vss"]))
    assert found["mn_sum"] == f'"( abs({DRIVER.format("x4", "nfet")}) )"'


def test_plain_mosfet_with_continuation():
    found = settings(probes.probes(LISTING, "xdut", ["top=plain_p:bias1:out:vin"]))
    assert found["top_sum"] == '"( abs(@m.xdut.mplain[id]) )"'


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
