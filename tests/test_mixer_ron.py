import pytest

from dhatura_sizer import ngspice, record
from dhatura_sizer.mixer import design, switch
from project import ROOT

LIMITS = ROOT / "signoff/mixer.limits.toml"
RECORD = ROOT / "design/mixer_core.sizing.toml"
BOUND = 0.10  # of the ngspice figure


def component_deck(corner, mos, gate_v):
    """The kit switch as the schematic writes it, at Vds = 0 with its gate at the LO's peak."""
    fingers = mos["fingers"]
    width = fingers * mos["finger_width_um"]
    return f"""mixer switch at the LO's peak gate voltage
{ngspice.header(corner)}
vg g 0 dc {gate_v:.6f}
vd d 0 dc 0
xm1 d g 0 0 sg13_lv_nmos w={width:g}u l={mos['length_um']:g}u ng={fingers}
.control
op
let ron_ohm = 1 / @n.xm1.nsg13_lv_nmos[gds]
print ron_ohm
.endc
.end
"""


def ron_error(tool, simulated):
    return tool / simulated - 1


@pytest.fixture(scope="module")
def switches():
    return switch.characterise_corners(list(ngspice.corners(LIMITS)), ROOT / "build/characterise/mixer", LIMITS)


@pytest.mark.parametrize("corner", list(ngspice.corners(LIMITS)))
def test_tool_ron_against_the_kit_switch(corner, switches, tmp_path):
    loaded = record.load(RECORD)
    sizes = design.sizes_from_record(loaded)
    state, _ = design.predict(design.Inputs(), sizes, switches[corner])
    peak = state["bias_v"] + state["gate_amplitude_v"]
    deck = component_deck(ngspice.corners(LIMITS)[corner], loaded["mos"]["M1"], peak)
    simulated = ngspice.run(deck, tmp_path / corner, expect=["ron_ohm"])["ron_ohm"]
    error = ron_error(state["ron_ohm"], simulated)
    assert abs(error) <= BOUND, (f"Ron off by {100 * error:+.1f}% at {corner}: the tool's {state['ron_ohm']:.2f} ohm "
                                 f"against {simulated:.2f} ohm in ngspice at Vgs = {peak:.3f} V")


@pytest.mark.parametrize("tool, simulated, passes", [(10.99, 10.0, True), (11.01, 10.0, False),
                                                     (9.01, 10.0, True), (8.99, 10.0, False)])
def test_bound_just_past_each_side(tool, simulated, passes):
    assert (abs(ron_error(tool, simulated)) <= BOUND) == passes


def test_missing_figure_fails(tmp_path):
    corner = ngspice.corners(LIMITS)["tt"]
    deck = component_deck(corner, dict(fingers=20, finger_width_um=2.0, length_um=0.13), 1.1).replace("print ron_ohm", "")
    with pytest.raises(ngspice.SimulationError, match="ron_ohm"):
        ngspice.run(deck, tmp_path, expect=["ron_ohm"])
