import pytest

from ratiophase import jitter

DECK = """title
.param vdd=1.2
vdd vdd 0 {vdd}
* slope chain: ring to converter
.option klu
xring vdd 0 p0 p180 ring
* clock-pair bias copies: the divider twice
.option klu
xdivref vdd 0 ckp ckn vbref ref0 ref180 divider
* noise copies, each held at its crossing
.option sparse
xcopy vdd 0 q0 q180 ring
.control
tran 14p 18n
foreach node dlat dbuf
  meas tran t_$node when $node=0 rise=1
  set slope0_$node = "$&t_$node"
end
let cm = 0.95
set cm_latch = "$&cm"
* clock-pair bias runs
tran 20p 16.5n
set vb_step_mv = "1"
foreach phase 0 45 90 135
  set vb_shift$phase = "-1.9"
end
* noise runs, code 0 first
alter vin dc = $cm_latch
noise v(q0,q180) vin dec 20 10k 1g
.endc
.end
""".splitlines(keepends=True)


def noise_values(names):
    return {name: "1.5" for name in names + [jitter.DELAY_PER_MV]}


def test_each_deck_holds_only_its_own_part():
    first, bias, names, _, second = jitter.split_decks(DECK)
    first_text = "".join(first)
    assert "xring" in first_text and "xcopy" not in first_text and "xdivref" not in first_text
    assert ".option klu" in first_text and ".option sparse" not in first_text
    assert "noise v(q0" not in first_text and "tran 20p" not in first_text
    bias_text = "".join(bias)
    assert "xdivref" in bias_text and "xring" not in bias_text and "xcopy" not in bias_text
    assert "tran 20p" in bias_text and "tran 14p" not in bias_text and "noise v(q0" not in bias_text
    noise_text = "".join(second(noise_values(names)))
    assert "xcopy" in noise_text and "xring" not in noise_text and "xdivref" not in noise_text
    assert "tran 14p" not in noise_text and "tran 20p" not in noise_text
    # all keep the prelude, so the supply is defined in each
    for text in (first_text, bias_text, noise_text):
        assert text.startswith("title\n.param vdd=1.2\nvdd vdd 0 {vdd}")


def test_variables_set_in_a_loop_are_handed_over_by_their_full_names():
    _, _, names, bias_names, _ = jitter.split_decks(DECK)
    assert names == ["slope0_dlat", "slope0_dbuf", "cm_latch"]
    assert bias_names == ["vb_step_mv", "vb_shift0", "vb_shift45", "vb_shift90", "vb_shift135"]


def test_handed_values_are_set_before_the_noise_runs():
    first, bias, names, _, second = jitter.split_decks(DECK)
    assert 'echo "handoff cm_latch = $cm_latch"\n' in first
    assert 'echo "handoff vb_shift90 = $vb_shift90"\n' in bias
    log = "handoff slope0_dlat = 3.2e9\nhandoff slope0_dbuf = 1.1e9\nhandoff cm_latch = 0.947\n"
    values = jitter.read_handoff(log, names)
    values[jitter.DELAY_PER_MV] = "-1.9"
    noise = second(values)
    position = noise.index('set cm_latch = "0.947"\n')
    assert position < noise.index("alter vin dc = $cm_latch\n")
    assert 'set slope0_dbuf = "1.1e9"\n' in noise
    assert 'set vb_delay_ps_per_mv = "-1.9"\n' in noise


def shifts(*values, step="1"):
    found = {f"vb_shift{phase}": str(value) for phase, value in zip(jitter.PHASES, values)}
    found["vb_step_mv"] = step
    return found


def test_the_delay_per_millivolt_is_the_mean_shift_over_the_step():
    assert jitter.delay_per_millivolt(shifts(-1.8, -2.0, -1.9, -2.1)) == pytest.approx(-1.95)
    assert jitter.delay_per_millivolt(shifts(1.8, 2.0, 1.9, 2.1, step="-2")) == pytest.approx(-0.975)


def test_copies_a_whole_number_of_input_periods_apart_read_the_same_in_either_order():
    period = 1e12 / 3.472e9
    later = shifts(-1.9 + period, -1.9 + 2 * period, -1.9, -1.9 + 7 * period)
    earlier = shifts(-1.9 - period, -1.9 - 3 * period, -1.9, -1.9 - 7 * period)
    assert jitter.delay_per_millivolt(later) == pytest.approx(-1.9)
    assert jitter.delay_per_millivolt(earlier) == pytest.approx(-1.9)


def test_pairs_that_have_not_settled_still_read_their_mean():
    assert jitter.delay_per_millivolt(shifts(1.32, 0.698, 0.148, 0.0284)) == pytest.approx(0.549, abs=1e-3)


@pytest.mark.parametrize("values", [
    shifts(-1.9, -1.9, -40.2, -1.9),
    shifts(-1.9, -1.9, -1.9, 144.0 + 288.0),
    shifts(-1.9, 12.0, -1.9, -1.9, step="-1"),
    shifts(-1.9, -1.9, -1.9, "nan"),
    shifts(-1.9, -1.9, -1.9, -1.9, step="0"),
    shifts(-1.9, -1.9, -1.9, -1.9, step="inf"),
])
def test_copies_in_different_states_or_garbled_shifts_fail(values):
    with pytest.raises(jitter.BenchError):
        jitter.delay_per_millivolt(values)


@pytest.mark.parametrize("log", [
    "handoff slope0_dlat = 3.2e9\nhandoff cm_latch = 0.947\n",
    "handoff slope0_dlat = 3.2e9\nhandoff slope0_dbuf = nan-ish\nhandoff cm_latch = 0.947\n",
    "",
])
def test_a_missing_or_garbled_handoff_fails(log):
    _, _, names, _, _ = jitter.split_decks(DECK)
    with pytest.raises(jitter.BenchError):
        jitter.read_handoff(log, names)


@pytest.mark.parametrize("marker", ["* slope chain", "* clock-pair bias copies", "* noise copies",
                                    "* clock-pair bias runs", "* noise runs", ".endc"])
def test_a_deck_without_one_of_its_parts_fails(marker):
    lines = [line for line in DECK if not line.lower().startswith(marker)]
    with pytest.raises(jitter.BenchError):
        jitter.split_decks(lines)


def test_a_variable_named_from_outside_its_loop_fails():
    lines = [line.replace('set cm_latch = "$&cm"', 'set cm_$other = "$&cm"') for line in DECK]
    with pytest.raises(jitter.BenchError):
        jitter.split_decks(lines)


TRANSIENT_LOG = """t_dpi = 9.98e-09
* crossing levels and slopes from the transient
slope_pi0_mv_ps = 0.28
handoff cm_latch = 0.947
"""

NOISE_LOG = """Reference value : 1
* DC offset of each copy at its crossing
offset_latch_mv = 0.1
rms_ps = 0.905
"""


def test_only_the_figures_after_each_marker_are_passed_on():
    printed = (jitter.figures(TRANSIENT_LOG, jitter.TRANSIENT_FIGURES)
               + jitter.figures(NOISE_LOG, jitter.NOISE_FIGURES))
    assert printed == ["slope_pi0_mv_ps = 0.28", "offset_latch_mv = 0.1", "rms_ps = 0.905"]


@pytest.mark.parametrize("log, marker", [
    (NOISE_LOG + "rms_ps = 0.7\n", jitter.NOISE_FIGURES),
    (NOISE_LOG.replace("* DC offset", "* offset"), jitter.NOISE_FIGURES),
])
def test_a_repeated_figure_or_a_missing_marker_fails(log, marker):
    with pytest.raises(jitter.BenchError):
        jitter.figures(log, marker)
