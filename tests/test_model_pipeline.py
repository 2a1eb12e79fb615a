"""The behavioural view end to end (slope_pair.model.pipeline and `python -m slope_pair model CASE`): the command's
outputs, its figures rebuilt independently from what it wrote, the specification's mutants (patches of
tests/patches/model/ planted into a copy of the model) on the committed cases, bad input as one-line errors with
nothing written, and atomic outputs."""
import csv
import dataclasses
import math
import subprocess
import sys

import numpy as np
import pytest

from slope_pair import REPO
from slope_pair.errors import SlopePairError
from slope_pair.model import ecg, pipeline, reconstruct, sampler, sar, tdc
from slope_pair.model.pipeline import ModelConfig, run_case
from slope_pair.model.waveform import MAX_CASE_BYTES, Waveform, format_case, read_case

from planting import planted_module, planted_package

ECG_CASES = [name for name in ecg.CASES if name.startswith("ecg_")]
CI_CORNERS = ("tt", "ss_cold", "ff_hot")


def _cli(*args):
    return subprocess.run([sys.executable, "-m", "slope_pair", "model", *args], cwd=REPO, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def waves():
    return {name: read_case(ecg.CASES_DIR / f"{name}.csv") for name in ecg.CASES}


def _command(case, out):
    """The command on a case, its stdout and its events.csv rows."""
    proc = _cli(case, "--out", str(out))
    assert proc.returncode == 0, proc.stderr
    with open(out / "events.csv") as handle:
        rows = list(csv.DictReader(handle))
    return proc, out, rows


@pytest.fixture(scope="module")
def command_run(tmp_path_factory):
    """The command on the full-range case (it reaches both ends of the range), its outputs read back."""
    return _command("ecg_full_range", tmp_path_factory.mktemp("model_out"))


@pytest.fixture(scope="module")
def pause_run(tmp_path_factory):
    """The command on the case whose 2.4 s pause overflows the TDC."""
    return _command("ecg_pauses_dropped", tmp_path_factory.mktemp("model_pause"))


def _printed(stdout: str, start: str) -> str:
    return next(line for line in stdout.splitlines() if line.startswith(start))


# ---------------------------------------------------------------------------------------------- the command
def test_command_writes_events_summary_and_picture(command_run):
    proc, out, rows = command_run
    assert sorted(p.name for p in out.iterdir()) == ["events.csv", "plot.png", "summary.txt"]
    assert (out / "plot.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert list(rows[0]) == list(pipeline.CSV_COLUMNS)
    assert (out / "summary.txt").read_text().strip() in proc.stdout
    for needle in ("events:", "per second", "steps a conversion", "switching energy saved by the skip", "TDC:",
                   "buffer:", "zoh", "linear", "bezier"):
        assert needle in proc.stdout, needle


def test_command_figures_rebuilt_from_its_own_csv(command_run, waves):
    """Second method: every printed figure rebuilt from the written rows (and the input) by separate code."""
    proc, _, rows = command_run
    wave = waves["ecg_full_range"]
    t = np.array([float(r["t_s"]) for r in rows])
    kinds = [r["type"] for r in rows]
    codes = np.array([int(r["code"]) for r in rows])
    counter = np.array([int(r["counter"]) for r in rows])
    steps = np.array([int(r["steps"]) for r in rows])
    cap = np.array([int(r["dac_cap_units"]) for r in rows])
    line = next(line for line in proc.stdout.splitlines() if line.startswith("events:"))
    assert line.startswith(f"events: {len(rows)} ({kinds.count('max')} max, {kinds.count('min')} min), "
                           f"{len(rows) / (wave.t[-1] - wave.t[0]):.2f} per second")
    assert all(a != b for a, b in zip(kinds, kinds[1:]))  # extrema alternate
    # The TDC counter: whole ring periods (1 kHz at tt) since the previous event, saturating at 1023 (times are
    # written to 1 ns, far inside a count).
    dt = np.diff(np.concatenate(([wave.t[0]], t)))
    assert np.array_equal(counter, np.minimum(np.floor(dt * 1000.0 + 1e-6), 1023))
    # Codes: nominal devices at tt quantise the held voltage as floor(v / LSB).
    v = np.array([float(r["v_held_V"]) for r in rows])
    assert np.array_equal(codes, np.clip(np.floor(v / (1.8 / 256) + 1e-9), 0, 255).astype(int))
    # The skip: steps and capacitance switched, rebuilt with the thesis's rule from consecutive codes alone.
    rebuilt_steps, rebuilt_cap = [8], [255]
    for prev, code, kind in zip(codes[:-1], codes[1:], kinds[1:]):
        mode, extrema, n_steps, n_cap = (1 if kind == "max" else 0), True, 0, 0
        for n in range(7, -1, -1):
            if extrema and (prev >> n) & 1 == mode:
                continue
            n_steps, n_cap = n_steps + 1, n_cap + 2 ** n
            if (code >> n) & 1 == mode:
                extrema = False
        rebuilt_steps.append(n_steps)
        rebuilt_cap.append(n_cap)
    assert np.array_equal(steps, rebuilt_steps) and np.array_equal(cap, rebuilt_cap)
    saved = 1 - cap.sum() / (255 * len(cap))
    assert f"{steps.mean():.3f} steps a conversion of 8" in proc.stdout
    assert f"{100 * saved:.1f} % of the DAC's switching energy saved by the skip" in proc.stdout


def test_command_ser_rebuilt_from_its_own_csv(command_run, waves):
    """The printed SER of each reconstruction, rebuilt from the written rows: from the events (time, held voltage),
    and from the codes at the same times (bin centres), normalised with the events' delay as the command does, and
    never better than with a delay of their own."""
    proc, _, rows = command_run
    wave = waves["ecg_full_range"]
    t = np.array([float(r["t_s"]) for r in rows])
    held = np.array([float(r["v_held_V"]) for r in rows])
    volts = (np.array([int(r["code"]) for r in rows]) + 0.5) * 1.8 / 256
    for method in ("zoh", "linear", "bezier"):
        events = reconstruct.ser(wave.t, wave.v, t, held, method)
        codes = reconstruct.ser(wave.t, wave.v, t, volts, method, events.delay)
        assert codes.ser_db <= reconstruct.ser(wave.t, wave.v, t, volts, method).ser_db + 1e-9
        printed = _printed(proc.stdout, f"  {method} ").split()
        assert printed == [method, f"{events.ser_db:.2f}", f"{codes.ser_db:.2f}"]


def test_command_tdc_and_buffer_lines_rebuilt_from_its_own_csv(pause_run, waves):
    """The TDC line (overflows, breaks of the time chain, the decoder's error inside each unbroken stretch) and the
    buffer line, rebuilt from the rows of the case whose pause overflows the counter."""
    proc, _, rows = pause_run
    t0 = waves["ecg_pauses_dropped"].t[0]
    t = np.array([float(r["t_s"]) for r in rows])
    counter = np.array([int(r["counter"]) for r in rows])
    overflow = np.array([int(r["overflow"]) for r in rows])
    assert overflow.sum() == 1 and np.array_equal(overflow, counter == 1023)
    # Decode as a receiver does: (count + 1/2) periods an interval, an overflow counted as its 1023 periods and
    # starting a new stretch; each stretch judged from its own first event.
    decoded = t0 + np.cumsum(np.where(overflow == 1, 1023.0, counter + 0.5) / 1000.0)
    error = decoded - t
    stretch = np.cumsum(overflow)
    within = max(np.max(np.abs(error[stretch == s] - error[stretch == s][0])) for s in np.unique(stretch))
    assert 0 < within < len(rows) * 0.5e-3  # at most half a period an interval
    line = _printed(proc.stdout, "TDC:")
    assert line == (f"TDC: 1000.0 Hz, {overflow.sum()} overflows; time chain broken {overflow.sum()} times; decoded "
                    f"times within {1e3 * within:.3f} ms of the events inside each unbroken stretch")
    stored = sum(int(r["stored"]) for r in rows)
    lost = sum(int(r["lost"]) for r in rows)
    assert _printed(proc.stdout, "buffer:").startswith(
        f"buffer: {stored} stored, {len(rows) - stored} dropped, {lost} lost, ")


def test_command_is_reproducible(command_run, tmp_path):
    _, out, _ = command_run
    assert _cli("ecg_full_range", "--out", str(tmp_path)).returncode == 0
    assert (tmp_path / "events.csv").read_text() == (out / "events.csv").read_text()


def test_progress_line_on_a_long_input(tmp_path):
    t = np.arange(pipeline.PROGRESS_SAMPLES + 1000) / 10_000.0
    wave = Waveform("long_tone", t, 0.9 + 0.7 * np.sin(2 * np.pi * 5.0 * t))
    path = tmp_path / "long_tone.csv"
    path.write_text(format_case(wave))
    proc = _cli(str(path), "--out", str(tmp_path / "out"))
    assert proc.returncode == 0, proc.stderr
    progress = [line for line in proc.stderr.splitlines() if line.startswith("model: long_tone:")]
    assert len(progress) == 3 and f"{len(t)} samples" in progress[0]
    short = _cli("ecg_sinus_hrv", "--out", str(tmp_path / "short"))
    assert short.returncode == 0 and short.stderr == ""


# ---------------------------------------------------------------------------------------------- corners, chips
def test_a_corner_scales_the_case_to_its_supply(waves):
    run = run_case(waves["ecg_sinus_hrv"], ModelConfig(corner="ss_cold"))
    assert run.vdd == 1.62 and np.allclose(run.wave.v, waves["ecg_sinus_hrv"].v * 1.62 / 1.8)
    assert run.figures["tdc_rate_hz"] == pytest.approx(1000.0 * tdc.RING_FACTOR["ss_cold"])
    nominal = run_case(waves["ecg_sinus_hrv"])
    assert np.allclose(run.events.t, nominal.events.t, rtol=0, atol=1e-9)  # scaling keeps the extrema in place
    assert np.max(np.abs(run.codes.astype(int) - nominal.codes.astype(int))) <= 1  # and their codes


def test_a_monte_carlo_chip_moves_codes_only_by_its_offsets(waves):
    wave = waves["ecg_full_range"]
    chip = pipeline.sar_chip(ModelConfig(chip_seed=7))
    assert chip.vos_n != 0 and chip.vos_p != 0
    drawn = run_case(wave, ModelConfig(chip_seed=7, skip=False)).codes.astype(int)
    nominal = run_case(wave, ModelConfig(skip=False)).codes.astype(int)
    # Each edge moves by the deciding half's offset over g and by the chip's level error (both arrays' mismatch).
    nominal_levels = np.arange(256) * chip.lsb
    worst = (max(abs(chip.vos_n), abs(chip.vos_p)) / chip.g + np.max(np.abs(chip.levels - nominal_levels))) / chip.lsb
    assert 0 < np.count_nonzero(drawn != nominal) and np.max(np.abs(drawn - nominal)) <= math.ceil(worst)


def test_a_slow_radio_drops_pairs_and_keep_time_keeps_the_time_chain(waves):
    """With a radio that answers late, the full buffer drops pairs. Under drop_newest each event's counter is its own
    interval and the chain breaks at each drop; under drop_newest_keep_time a dropped event does not clear the TDC
    (counter -1), the next stored counter spans the dropped intervals, and the chain holds."""
    from slope_pair.model.buffer import BufferPolicy

    wave = waves["ecg_fast_burst"]
    slow = BufferPolicy(radio_latency=0.4)
    dropping = run_case(wave, ModelConfig(buffer_policy=slow))
    keeping = run_case(wave, ModelConfig(buffer_policy=dataclasses.replace(slow, full="drop_newest_keep_time")))
    dropped = ~dropping.buffer_run.stored_mask
    assert dropped.sum() > 0 and dropping.figures["time_chain_breaks"] > 0
    assert np.array_equal(dropped, ~keeping.buffer_run.stored_mask)
    assert np.all(keeping.counter[dropped] == -1) and np.all(dropping.counter >= 0)
    whole = tdc.count_intervals(dropping.events.t, 1000.0, wave.t[0]).count
    assert np.array_equal(dropping.counter, whole)
    stored = np.flatnonzero(~dropped)
    spans = tdc.count_intervals(dropping.events.t[stored], 1000.0, wave.t[0]).count
    assert np.array_equal(keeping.counter[stored], spans) and keeping.figures["time_chain_breaks"] == 0


# ---------------------------------------------------------------------------------------------- the specification's mutants
# Each a patch a test plants into a copy of the model.
MUTANT_PATCHES = {
    "flipped_msb_select": "model/mutant_flipped_msb_select",
    "halved_msb_cap": "model/mutant_halved_msb_cap",
    "bit_order_swap": "model/mutant_bit_order_swap",
    "stuck_bit": "model/mutant_stuck_bit",
    "comparator_polarity_swap": "model/mutant_comparator_polarity_swap",
}


@pytest.fixture(scope="module")
def mutant_sar(tmp_path_factory):
    """mutant_sar(name): the sar module of a copy of the model with that mutant's patch planted (one copy a mutant,
    made on first use); mutant_sar(None): the product's."""
    planted = {None: sar}

    def get(name):
        if name not in planted:
            package = planted_package(MUTANT_PATCHES[name], tmp_path_factory.mktemp(name))
            planted[name] = planted_module(package, "model.sar")
        return planted[name]

    return get


def _codes(wave, corner, model_sar=sar):
    """The SAR's codes for a case's extrema at a corner: the events found on the case as committed, their held
    voltages scaled to the corner's supply (so every corner converts the same events). model_sar: the product's sar
    module or a planted copy's."""
    params = model_sar.today(corner).with_(vos_sigma_n=0.0, vos_sigma_p=0.0, unit_sigma=0.0)
    events = sampler.ideal_extrema(wave)
    held = events.v * params.vdd / 1.8
    return model_sar.convert_sequence(model_sar.draw_chip(params), held, events.kind).codes.astype(int)


@pytest.mark.parametrize("corner", CI_CORNERS)
@pytest.mark.parametrize("mutant", MUTANT_PATCHES)
def test_each_mutant_fails_a_within_one_lsb_check_on_the_committed_cases(waves, mutant, corner, mutant_sar):
    """Each mutant moves codes on the committed cases by more than the 1 LSB the transistor replay allows. The
    flipped MSB select shows only where the half chosen the wrong way round is starved (past its measured window): the
    comparator sees VDD - g v (0.15 .. 1.0 VDD), so that happens below vin = (1 - W_p) / g and above (1 - W_n) / g only
    (README, "Flipped MSB select"). The full-range case (5 .. 95 % of VDD) reaches past one of them at tt and ss_cold;
    at ff_hot the windows reach 0.018 and 0.968 VDD, inside no case, and a flipped select converts right there. The
    test holds that physics both ways: killed exactly where the case reaches a starved span. The others show on every
    ECG case."""
    worst = {}
    for name in ECG_CASES:
        good, bad = _codes(waves[name], corner), _codes(waves[name], corner, mutant_sar(mutant))
        worst[name] = int(np.max(np.abs(bad - good)))
    if mutant != "flipped_msb_select":
        assert worst["ecg_full_range"] > 1
        assert min(worst.values()) > 1, worst
        return
    params = sar.today(corner)
    g = 1 / (1 + params.top_plate_cp)
    starved_below, starved_above = (1 - params.window_p_high) / g, (1 - params.window_n_low) / g
    held = sampler.ideal_extrema(waves["ecg_full_range"]).v / 1.8  # fractions of VDD, as _codes converts them
    reaches = held.min() < starved_below or held.max() > starved_above
    assert (worst["ecg_full_range"] > 1) == reaches, (corner, worst, starved_below, starved_above)


def test_the_flipped_msb_select_is_killed_at_two_of_the_ci_corners(waves, mutant_sar):
    """The specification's flipped MSB select must fail the replay: it does at tt and ss_cold on the full-range case."""
    for corner in ("tt", "ss_cold"):
        good = _codes(waves["ecg_full_range"], corner)
        bad = _codes(waves["ecg_full_range"], corner, mutant_sar("flipped_msb_select"))
        assert int(np.max(np.abs(bad - good))) > 1, corner


def test_the_model_without_a_mutant_is_within_one_lsb_of_itself_at_each_corner(waves):
    """The check the mutants fail is one the clean model passes: codes at a corner against tt, same case."""
    for name in ECG_CASES:
        for corner in CI_CORNERS[1:]:
            assert np.max(np.abs(_codes(waves[name], corner) - _codes(waves[name], "tt"))) <= 1, (name, corner)


# ---------------------------------------------------------------------------------------------- noise and events
@pytest.mark.parametrize("name", ["ecg_wander_emg", "ecg_mains_hum"])
def test_the_cases_noise_adds_few_events_and_twice_as_much_would_flood(name):
    """The ideal sampler's 50 mV prominence against the committed cases' noise (EMG-like bursts, hum): the case as
    committed has at most 10 % more events than the same case without its noise; at 4x the noise it floods."""
    import dataclasses

    recipe = ecg.CASES[name]

    def events_with(scale):
        noisy = dataclasses.replace(recipe, emg_rms_mV=recipe.emg_rms_mV * scale, mains_mV=recipe.mains_mV * scale)
        t, mv, _ = ecg.synthesize_mv(noisy)
        return len(sampler.ideal_extrema(Waveform(name, t, recipe.baseline_V + recipe.gain_V_per_mV * mv)))

    clean, committed, loud = events_with(0.0), events_with(1.0), events_with(4.0)
    assert committed == len(sampler.ideal_extrema(read_case(ecg.CASES_DIR / f"{name}.csv")))
    assert clean <= committed <= 1.10 * clean
    assert loud > 2 * clean


# ---------------------------------------------------------------------------------------------- bad input
BAD_CASES = [
    ("empty", "", 1, "empty"),
    ("missing_column", "time_s,volts\n0,0.5\n0.001,0.6\n0.002,0.7\n", 1, "vin_V"),
    ("non_numeric", "time_s,vin_V\n0,0.5\n0.001,zero\n0.002,0.7\n", 3, "not a number"),
    ("nan", "time_s,vin_V\n0,0.5\n0.001,nan\n0.002,0.7\n", 3, "not a finite number"),
    ("time_not_increasing", "time_s,vin_V\n0,0.5\n0.002,0.6\n0.001,0.7\n", 4, "increas"),
    ("above_vdd", "time_s,vin_V\n0,0.5\n0.001,1.9\n0.002,0.7\n", 3, "0..1.8"),
    ("below_ground", "time_s,vin_V\n0,0.5\n0.001,-0.01\n0.002,0.7\n", 3, "0..1.8"),
]


@pytest.mark.parametrize("name,text,line,why", BAD_CASES, ids=[c[0] for c in BAD_CASES])
def test_bad_case_is_one_line_naming_file_and_line_and_writes_nothing(tmp_path, name, text, line, why):
    path = tmp_path / f"{name}.csv"
    path.write_text(text)
    out = tmp_path / "out"
    out.mkdir()
    (out / "events.csv").write_text("earlier run\n")
    proc = _cli(str(path), "--out", str(out))
    assert proc.returncode != 0 and proc.stdout == ""
    lines = proc.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{path}:{line}:") and why in lines[0], lines
    assert [p.name for p in out.iterdir()] == ["events.csv"] and (out / "events.csv").read_text() == "earlier run\n"


def test_a_case_over_the_size_limit_is_refused(tmp_path):
    path = tmp_path / "huge.csv"
    with open(path, "wb") as handle:
        handle.truncate(MAX_CASE_BYTES + 1)  # sparse: the reader must refuse it by its size, before reading
    proc = _cli(str(path), "--out", str(tmp_path / "out"))
    assert proc.returncode != 0 and len(proc.stderr.strip().splitlines()) == 1
    assert proc.stderr.startswith(f"{path}:0:") and not (tmp_path / "out").exists()


@pytest.mark.parametrize("args,why", [
    (("no_such_case",), "no_such_case"),
    (("ecg_sinus_hrv", "--corner", "nokit_corner"), "unknown corner `nokit_corner`"),
])
def test_unknown_case_or_corner_is_a_one_line_error(tmp_path, args, why):
    proc = _cli(*args, "--out", str(tmp_path / "out"))
    assert proc.returncode != 0 and len(proc.stderr.strip().splitlines()) == 1 and why in proc.stderr
    assert not (tmp_path / "out").exists()


def test_the_command_has_no_mutant_option(tmp_path):
    """A mutant is a patch planted into a copy (MUTANT_PATCHES), never an option: argparse refuses --mutant and
    nothing runs."""
    proc = _cli("ecg_sinus_hrv", "--mutant", "flipped_msb_select", "--out", str(tmp_path / "out"))
    assert proc.returncode == 2 and "unrecognized arguments: --mutant" in proc.stderr and proc.stdout == ""
    assert not (tmp_path / "out").exists()
    assert "mutant" not in {f.name for f in dataclasses.fields(ModelConfig)}


def test_a_flat_case_without_extrema_is_a_one_line_error(tmp_path):
    path = tmp_path / "flat.csv"
    path.write_text("time_s,vin_V\n" + "".join(f"{k / 1000:.3f},0.900000\n" for k in range(100)))
    proc = _cli(str(path), "--out", str(tmp_path / "out"))
    assert proc.returncode != 0 and "extrema" in proc.stderr and len(proc.stderr.strip().splitlines()) == 1


def test_a_failed_write_leaves_the_earlier_outputs_whole(tmp_path, waves, monkeypatch):
    run = run_case(waves["ecg_sinus_hrv"])
    pipeline.write_outputs(run, tmp_path)
    before = {p.name: p.read_bytes() for p in tmp_path.iterdir()}

    def broken(*_):
        raise RuntimeError("disk full")

    monkeypatch.setattr(pipeline, "plot_png", broken)
    with pytest.raises(RuntimeError):
        pipeline.write_outputs(run_case(waves["ecg_fast_burst"]), tmp_path)
    assert {p.name: p.read_bytes() for p in tmp_path.iterdir()} == before  # no temp file left, nothing replaced


def test_run_case_refuses_an_unknown_sampler():
    with pytest.raises(SlopePairError, match="unknown sampler"):
        ModelConfig(sampler="nokit")
