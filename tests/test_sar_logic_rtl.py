"""The SAR logic's RTL against the behavioural model (slope_pair/digital/rtlsim.py): 10^4 seeded conversions with
their calibrations, the counted timeout, the mutants (patches under tests/patches/sar_logic/ planted into a copy of the
RTL or of its ports' wrapper); and the comparison itself, fed planted results just past its limit (one code, one step,
one skipped bit, one calibration code, a hang, a protocol violation, an unfinished run) and results it cannot read."""
import functools

import pytest

from planting import planted_tree
from slope_pair.digital import rtlsim as R
from slope_pair.errors import SlopePairError
from slope_pair.spec import Spec, record

# The mutants run on a smaller set: 6 chips (two a corner) of 60 conversions. Each mutant is seen on most of them.
MUTANT_CHIPS, MUTANT_PER_CHIP = 6, 60
# Each mutant: its patch, planted into a copy of the RTL (the select logic itself) or of the ports' wrapper.
MUTANT_PATCHES = {
    "flipped_msb_select": "sar_logic/rtl_flipped_msb_select",
    "comparator_polarity_swap": "sar_logic/rtl_comparator_polarity_swap",
    "stuck_bit": "sar_logic/rtl_stuck_bit",
    "trim_bit_stuck": "sar_logic/rtl_trim_bit_stuck",
}
DESIGN_PARTS = ("blocks/sar_logic/tb/under_test.v", "blocks/sar_logic/rtl/sar_logic.v")


def planted_design(patch: str, dest) -> list:
    """The design's files (the ports' wrapper, the RTL) copied to dest with the patch planted: run_agreement's
    `design`."""
    root = planted_tree(patch, dest, parts=DESIGN_PARTS)
    return [root / part for part in DESIGN_PARTS]


@functools.cache
def _cases():
    return R.build_cases()


@functools.cache
def _rtl_agreement():
    return R.run_agreement(_cases(), run_name="test_rtl")


# ------------------------------------------------------------------------------------------ the comparison itself
@functools.cache
def _small():
    cases = R.build_cases(chips=3, per_chip=20, hang_chips=1, hang_conversions=4)
    # one requested calibration in the first chip, whatever the draws gave
    rng = R.np.random.default_rng(1)
    cases[0].events.insert(5, ("recal", cases[0].vos0_n + 1e-3, cases[0].vos0_p - 1e-3, *R._noise_draws(rng)))
    return cases, [R.expected(c) for c in cases]


def _results_text(cases, expect, edit=None):
    """The results file a perfect logic would write; `edit(lines)` plants a fault."""
    lines = []
    for exp in expect:
        lines += [" ".join(str(w) for w in item) + (" 150" if item[0] == "conv" else "") for item in exp.items]
    lines += ["violations 0", "done"]
    if edit:
        lines = edit(lines)
    return "\n".join(lines) + "\n"


def _compare(tmp_path, edit=None):
    cases, expect = _small()
    path = tmp_path / "results.txt"
    path.write_text(_results_text(cases, expect, edit))
    return R.compare(cases, path, "planted")


def _replace_first(prefix, new):
    def edit(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
        return lines[:index] + [new(lines[index])] + lines[index + 1:]
    return edit


def _bump(field):
    def new(line):
        words = line.split()
        words[field] = str(int(words[field]) ^ 1)
        return " ".join(words)
    return new


def test_a_perfect_result_agrees(tmp_path):
    result = _compare(tmp_path)
    assert result.agrees, result.summary()
    assert result.conversions == sum(len(c.conversions) for c in _small()[0])


@pytest.mark.parametrize("what, edit", [
    ("one code one LSB off", _replace_first("conv", _bump(1))),
    ("one step more", _replace_first("conv", lambda l: " ".join(l.split()[:2] + [str(int(l.split()[2]) + 1)]
                                                                 + l.split()[3:]))),
    ("one skip decision other", _replace_first("conv", _bump(3))),
    ("one calibration code one step off", _replace_first("cal", _bump(1))),
    ("the pFET half's calibration code off", _replace_first("cal", _bump(2))),
    ("a requested calibration's code off", _replace_first("recal", _bump(1))),
])
def test_one_planted_difference_fails(tmp_path, what, edit):
    result = _compare(tmp_path, edit)
    assert not result.agrees and len(result.disagreements) == 1, (what, result.summary())


def test_a_hang_a_violation_or_an_unfinished_run_fails(tmp_path):
    assert not _compare(tmp_path, lambda lines: lines[:1] + ["hang conversion"] + lines[1:]).agrees
    assert not _compare(tmp_path, lambda lines: [l if not l.startswith("violations") else "violations 1"
                                                 for l in lines]).agrees
    assert not _compare(tmp_path, lambda lines: lines[:-1]).agrees       # no `done`
    assert not _compare(tmp_path, lambda lines: lines[:-3] + lines[-2:]).agrees  # a conversion missing


@pytest.mark.parametrize("what, edit, words", [
    ("a word for a number", _replace_first("conv", lambda l: " ".join(["conv", "seven"] + l.split()[2:])),
     "not a number"),
    ("a number missing", _replace_first("conv", lambda l: " ".join(l.split()[:-1])), "wants 4 numbers"),
    ("a number too many", _replace_first("cal", lambda l: l + " 5"), "wants 2 numbers"),
    ("an unknown line", lambda lines: lines[:2] + ["convert 1 2 3 4"] + lines[2:], "unreadable line"),
    ("a cut line", lambda lines: lines[:2] + ["con"] + lines[2:], "unreadable line"),
    ("a violation count not a number", lambda lines: [l if not l.startswith("violations") else "violations x"
                                                      for l in lines], "not a number"),
    ("no violation count", lambda lines: [l for l in lines if not l.startswith("violations")], "0 `violations`"),
    ("two violation counts", lambda lines: lines[:-1] + ["violations 0", "done"], "2 `violations`"),
])
def test_a_results_file_it_cannot_read_fails_with_one_line(tmp_path, what, edit, words):
    with pytest.raises(SlopePairError) as info:
        _compare(tmp_path, edit)
    assert words in str(info.value) and "\n" not in str(info.value), (what, str(info.value))


def test_a_removed_or_empty_results_file_fails_with_one_line(tmp_path):
    cases, _ = _small()
    for path, words in ((tmp_path / "removed.txt", "no results file"), (tmp_path / "empty.txt", "empty")):
        if words == "empty":
            path.write_text("\n \n")
        with pytest.raises(SlopePairError) as info:
            R.compare(cases, path, "planted")
        assert words in str(info.value) and "\n" not in str(info.value)


def test_binary_garbage_in_the_results_file_fails_with_one_line(tmp_path):
    cases, expect = _small()
    path = tmp_path / "results.txt"
    path.write_bytes(_results_text(cases, expect).encode().replace(b"violations", b"\xff\xfe\x00 violations", 1))
    with pytest.raises(SlopePairError, match="unreadable line") as info:
        R.compare(cases, path, "planted")
    assert "\n" not in str(info.value)


def test_an_unknown_value_from_the_logic_is_a_disagreement_not_a_number(tmp_path):
    # x or z (an undriven output) is read, and no model figure equals it
    result = _compare(tmp_path, _replace_first("conv", lambda l: " ".join(l.split()[:1] + ["x"] + l.split()[2:])))
    assert not result.agrees and len(result.disagreements) == 1, result.summary()


@pytest.mark.parametrize("cycles", [(150, 201), (201, 150)])
def test_the_worst_conversion_is_the_longest_in_either_order(tmp_path, cycles):
    """The datasheet's `worst conversion N cycles`: the greatest of unequal counts, whichever comes first."""
    def edit(lines):
        convs = [i for i, l in enumerate(lines) if l.startswith("conv")]
        out = list(lines)
        for i, n in zip(convs[:2], cycles):
            out[i] = " ".join(lines[i].split()[:4] + [str(n)])
        return out
    result = _compare(tmp_path, edit)
    assert result.agrees and result.worst_conversion_cycles == 201, result.summary()


def test_merged_parts_refuse_a_line_they_cannot_read():
    with pytest.raises(SlopePairError, match="part 1, line 2"):
        R.merge_results(["cal 32 32\nviolations 0\ndone\n", "cal 32 32\nviolations two\ndone\n"])


def test_merged_parts_keep_every_item_sum_violations_and_end_only_if_every_part_ended():
    part = "cal 32 32\nconv 5 8 255 150\nviolations {}\ndone\n"
    merged = R.merge_results([part.format(0), part.format(2)]).splitlines()
    assert merged.count("conv 5 8 255 150") == 2 and "violations 2" in merged and merged[-1] == "done"
    unfinished = R.merge_results([part.format(0), part.format(0).replace("done\n", "")]).splitlines()
    assert "done" not in unfinished and "violations 0" in unfinished


def test_the_cases_exercise_the_skip_the_saturated_trim_and_every_corner():
    cases = _cases()
    expect = [R.expected(c) for c in cases]
    conversions = sum(len(c.conversions) for c in cases if not c.hang)
    assert conversions >= 10_000
    steps = [s for e in expect for (_, s, _) in e.conversions]
    assert sum(s < 8 for s in steps) > 0.3 * len(steps)  # the skip saves steps on many conversions
    assert {c.corner for c in cases} == set(R.CORNERS)
    codes = [code for e in expect for code in (e.trim_n, e.trim_p)]
    assert 0 in codes and min(abs(c - 32) for c in codes) == 0  # a saturated search and an untrimmed result
    requested = [item for e in expect for item in e.items if item[0] == "recal"]
    assert len(requested) >= 20  # calibrations on request, after the offsets drifted


# ------------------------------------------------------------------------------------------------- the RTL runs
@pytest.mark.slow
def test_rtl_agrees_with_the_model_on_ten_thousand_cases():
    result = _rtl_agreement()
    print("\n" + result.summary())
    assert result.conversions >= 10_000
    record("sar_logic", "schematic", "tt", "sar_logic.model_disagreements", float(len(result.disagreements)),
           {"conversions": result.conversions, "chips": result.chips, "violations": result.violations,
            "hangs": result.hangs, "source": "RTL (blocks/sar_logic/rtl/sar_logic.v), Icarus Verilog"})
    assert result.agrees, result.summary()
    assert Spec().check("sar_logic.model_disagreements", len(result.disagreements)).passed


@pytest.mark.slow
def test_calibration_reaches_the_models_codes_for_the_same_offsets():
    result = _rtl_agreement()
    assert not [d for d in result.disagreements if "calibration" in d], result.summary()
    assert result.chips == len(_cases())


@pytest.mark.slow
def test_no_hang_with_equal_inputs_every_step_ends_by_the_timeout():
    """Hang chips: the comparator never decides. Every conversion ends within the counted bound, the code holds only
    the skip's known bits (every evaluated bit timed out to 0), and the calibration keeps every trim bit."""
    from slope_pair.digital.constraints import rtl_parameters

    cases = [c for c in R.build_cases(chips=0, hang_chips=3, hang_conversions=40)]
    result = R.run_agreement(cases, run_name="test_hang")
    assert result.agrees, result.summary()
    expect = [R.expected(c) for c in cases]
    assert all((e.trim_n, e.trim_p) == (63, 63) for e in expect)
    p = rtl_parameters()
    # a step: the trial, SETTLE cycles, TIMEOUT cycles, the decision's cycle; plus the sample, the end and the
    # synchronisers and track before it
    bound = 8 * (1 + p["SETTLE"] + p["TIMEOUT"] + 1) + p["TRACK"] + 16
    assert 0 < result.worst_conversion_cycles <= bound


@functools.cache
def _mutant_cases():
    return R.build_cases(chips=MUTANT_CHIPS, per_chip=MUTANT_PER_CHIP, hang_chips=0)


@pytest.mark.slow
def test_the_mutants_cases_agree_without_a_mutant():
    clean = R.run_agreement(_mutant_cases(), run_name="test_mutant_clean")
    assert clean.agrees, clean.summary()


@pytest.mark.slow
@pytest.mark.parametrize("mutant", sorted(MUTANT_PATCHES))
def test_each_mutant_fails_the_agreement(mutant, tmp_path):
    design = planted_design(MUTANT_PATCHES[mutant], tmp_path)
    result = R.run_agreement(_mutant_cases(), design=design, run_name=f"test_mutant_{mutant}",
                             source=f"RTL with {MUTANT_PATCHES[mutant]}")
    print("\n" + result.summary().splitlines()[0])
    assert not result.agrees
