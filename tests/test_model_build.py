"""Model build that the benches load"""
import shutil
import subprocess
from pathlib import Path

import pytest

from ledvern import spice

SCRIPT = spice.ROOT / "scripts" / "clamped_model.py"
BUILT = spice.ROOT / "build" / "model" / "bsimcmg.osdi"


def config(tmp_path, text):
    path = tmp_path / "signoff" / "ledvern.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def osdi_file(tmp_path, name):
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(b"\0")
    return path


# where the configuration names the build

def test_named_build_is_taken_from_the_project_root(tmp_path):
    built = osdi_file(tmp_path, "build/model/bsimcmg.osdi")
    path = config(tmp_path, '[spice]\nosdi = ["build/model/bsimcmg.osdi"]\n')
    assert spice.model_build(path, environ={}, root=tmp_path) == built.resolve()


def test_pdk_root_in_the_name_is_expanded(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    built = osdi_file(tmp_path, "pdk/asap7/other.osdi")
    path = config(tmp_path, '[spice]\nosdi = ["$PDK_ROOT/asap7/other.osdi"]\n')
    assert spice.model_build(path, environ={}, root=tmp_path) == built.resolve()


def test_no_spice_table_means_the_kit_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    kit = osdi_file(tmp_path, "pdk/" + spice.KIT_OSDI)
    path = config(tmp_path, 'name = "ledvern"\n')
    assert spice.model_build(path, environ={}, root=tmp_path) == kit.resolve()


def test_sign_off_ignores_the_comparison_override(tmp_path):
    built = osdi_file(tmp_path, "build/model/bsimcmg.osdi")
    other = osdi_file(tmp_path, "other/bsimcmg.osdi")
    path = config(tmp_path, '[spice]\nosdi = ["build/model/bsimcmg.osdi"]\n')
    by_hand = {"LEDVERN_OSDI": str(other)}
    signed = {"LEDVERN_OSDI": str(other), "SIGNOFF_DIR": str(tmp_path)}
    assert spice.model_build(path, environ=by_hand, root=tmp_path) == other.resolve()
    assert spice.model_build(path, environ=signed, root=tmp_path) == built.resolve()


# what must fail

def test_missing_build_fails(tmp_path):
    path = config(tmp_path, '[spice]\nosdi = ["build/model/bsimcmg.osdi"]\n')
    with pytest.raises(spice.SimError, match="missing"):
        spice.model_build(path, environ={}, root=tmp_path)


def test_two_builds_fail(tmp_path):
    osdi_file(tmp_path, "a.osdi")
    osdi_file(tmp_path, "b.osdi")
    path = config(tmp_path, '[spice]\nosdi = ["a.osdi", "b.osdi"]\n')
    with pytest.raises(spice.SimError, match="not one"):
        spice.model_build(path, environ={}, root=tmp_path)


def test_unknown_variable_fails(tmp_path):
    path = config(tmp_path, '[spice]\nosdi = ["$FLOW_HOME/x.osdi"]\n')
    with pytest.raises(spice.SimError, match="cannot resolve"):
        spice.model_build(path, environ={}, root=tmp_path)


def test_garbled_configuration_fails(tmp_path):
    path = config(tmp_path, "[spice\nosdi = \n")
    with pytest.raises(spice.SimError, match="cannot read"):
        spice.model_build(path, environ={}, root=tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(spice.SimError, match="cannot read"):
        spice.model_build(tmp_path / "none.toml", environ={}, root=tmp_path)


# The gate is held at the supply through 1 Mohm, so a charge step at time zero
# shows on it for about a nanosecond.
KICK_DECK = """gate held through a resistor
.include {models}
.temp 25
Vdd vdd 0 0.7
Rg vdd g 1meg
N1 vdd g 0 0 nmos_rvt l=20n nfin=64
.control
set num_threads=1
tran 0.1p 20p 0 1p
let last = length(time) - 1
let kick_mv = 1000*maximum(abs(v(g) - v(g)[0]))
let tend = time[$&last]
echo "tend = $&tend"
echo "kick_mv = $&kick_mv"
.endc
.end
"""


def gate_kick_mv(build, folder):
    """Largest move of a held gate over the first 20 ps, in mV."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {build}\n")
    models = spice.pdk_root() / "asap7/models/ngspice/7nm_TT.pm"
    deck = folder / "kick.sp"
    deck.write_text(KICK_DECK.format(models=models))
    found = spice.figures(spice.run(deck, timeout=60))
    assert found.get("tend") == pytest.approx(20e-12, abs=1e-15), "the transient stopped early"
    assert "kick_mv" in found, "no kick measured"
    return found["kick_mv"]


def test_built_model_holds_a_gate_at_time_zero(tmp_path):
    assert BUILT.is_file(), f"{BUILT} is missing (make model)"
    print("kick on the built model", flush=True)
    assert gate_kick_mv(BUILT, tmp_path / "built") < 0.01


def test_clamp_on_the_first_load_kicks_the_gate(tmp_path):
    # Deliberate test bug: the build with the clamp also applied on the first load of a
    # transient, as the script made it before, must move the held gate.
    script = tmp_path / "clamped_model.py"
    text = SCRIPT.read_text()
    guard = '            if (analysis("ic"))\n                stepclamp = vnew;\n            else if'
    assert text.count(guard) == 1, "the first-load guard was not found once"
    script.write_text(text.replace(guard, "            if"))
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is missing")
    print("building the model without the first-load guard", flush=True)
    result = subprocess.run(["python3", str(script), str(tmp_path / "model")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert gate_kick_mv(tmp_path / "model" / "bsimcmg.osdi", tmp_path / "broken") > 1
