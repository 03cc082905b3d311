import pytest

from ratiophase import jitter

DECK = """title
.param vdd=1.2
vdd vdd 0 {vdd}
* slope chain: ring to converter
.option klu
xring vdd 0 p0 p180 ring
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
* noise runs, code 0 first
alter vin dc = $cm_latch
noise v(q0,q180) vin dec 20 10k 1g
.endc
.end
""".splitlines(keepends=True)


def test_each_deck_holds_only_its_own_part():
    first, names, second = jitter.split_decks(DECK)
    first_text = "".join(first)
    assert "xring" in first_text and "xcopy" not in first_text
    assert ".option klu" in first_text and ".option sparse" not in first_text
    assert "noise v(q0" not in first_text
    noise_text = "".join(second({name: "1.5" for name in names}))
    assert "xcopy" in noise_text and "xring" not in noise_text
    assert "tran 14p" not in noise_text
    # both keep the prelude, so the supply is defined in each
    assert first_text.startswith("title\n.param vdd=1.2\nvdd vdd 0 {vdd}")
    assert noise_text.startswith("title\n.param vdd=1.2\nvdd vdd 0 {vdd}")


def test_variables_set_in_a_loop_are_handed_over_by_their_full_names():
    _, names, _ = jitter.split_decks(DECK)
    assert names == ["slope0_dlat", "slope0_dbuf", "cm_latch"]


def test_handed_values_are_set_before_the_noise_runs():
    first, names, second = jitter.split_decks(DECK)
    assert 'echo "handoff cm_latch = $cm_latch"\n' in first
    log = "handoff slope0_dlat = 3.2e9\nhandoff slope0_dbuf = 1.1e9\nhandoff cm_latch = 0.947\n"
    values = jitter.read_handoff(log, names)
    noise = second(values)
    position = noise.index('set cm_latch = "0.947"\n')
    assert position < noise.index("alter vin dc = $cm_latch\n")
    assert 'set slope0_dbuf = "1.1e9"\n' in noise


@pytest.mark.parametrize("log", [
    "handoff slope0_dlat = 3.2e9\nhandoff cm_latch = 0.947\n",
    "handoff slope0_dlat = 3.2e9\nhandoff slope0_dbuf = nan-ish\nhandoff cm_latch = 0.947\n",
    "",
])
def test_a_missing_or_garbled_handoff_fails(log):
    _, names, _ = jitter.split_decks(DECK)
    with pytest.raises(jitter.BenchError):
        jitter.read_handoff(log, names)


@pytest.mark.parametrize("marker", ["* slope chain", "* noise copies", "* noise runs", ".endc"])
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
