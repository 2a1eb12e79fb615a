"""The seeded generator of the ECG-like cases and the thesis's test tones, committed in tests/cases/model/.

Each case is a recipe in CASES. An ECG case is synthesised in millivolts (beats as sums of Gaussians, one per
wave, on a rhythm with heart-rate variability and the recipe's arrhythmias, plus wander, EMG-like bursts and hum)
and mapped to volts inside LOW..HIGH (5 % and 95 % of VDD). Only seeded numpy (PCG64) and fixed-decimal printing
are used, so a regenerated file is the same byte for byte:

    python -m slope_pair.model.ecg --write    # regenerate every case file and the folder's README.md
    python -m slope_pair.model.ecg --check    # exit 1 naming each file that differs from the generator
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import REPO
from ..errors import SlopePairError
from ..runs import write_atomic
from .waveform import MAX_CASE_BYTES, MIN_SAMPLES, VDD, Waveform, format_case

CASES_DIR = REPO / "tests" / "cases" / "model"
LOW, HIGH = 0.05 * VDD, 0.95 * VDD  # V, the window every case stays inside
GENERATOR = "python -m slope_pair.model.ecg --write"
MAX_FILE_BYTES = 300_000  # the limit for a committed case file

# Heart-rate variability, as fractions of the RR interval at hrv = 1.
RSA_DEPTH = 0.04  # respiratory sinus arrhythmia, at the breathing rate (0.2-0.3 Hz)
SLOW_DEPTH = 0.03  # the slow (Mayer-wave) component, 0.08-0.12 Hz
JITTER = 0.015  # beat-to-beat, seeded normal
FAST_HRV = 0.25  # a fast run varies less (the sinus node is driven hard)
R_BREATHING = 0.06  # the R wave's amplitude swings with breathing (the heart's axis moves)
SHAPE_JITTER = 0.03  # each wave's amplitude varies from beat to beat
ECTOPIC_COUPLING = 0.55  # an ectopic beat comes at this fraction of the RR interval
EMG_BAND = (20.0, 150.0)  # Hz
EMG_RAMP = 0.05  # s, raised-cosine edges of a noise burst
MAINS_HZ = 50.0
MAINS_THIRD = 0.2  # the 150 Hz harmonic, relative to the 50 Hz hum
FIRST_BEAT = 0.35  # s: the first R peak, late enough for its P wave
LAST_BEAT_MARGIN = 0.45  # s: no R peak closer than this to the end, so its T wave fits


@dataclass(frozen=True)
class Wave:
    """One Gaussian of a beat: peak amplitude (mV), centre relative to the R peak (s) and width sigma (s)."""
    amp_mV: float
    at_s: float
    sigma_s: float


# Shapes at RR = 1 s. The P wave's position scales with the PR interval, the T wave's position and width with the
# QT interval (Bazett: QT ~ sqrt(RR)), so QT shortens as the rate rises; the QRS keeps its shape.
SINUS_P = Wave(0.15, -0.16, 0.022)
SINUS_QRS = (Wave(-0.12, -0.030, 0.008), Wave(1.20, 0.0, 0.010), Wave(-0.28, 0.030, 0.009))
SINUS_T = Wave(0.32, 0.30, 0.055)
# A ventricular ectopic beat: no P wave, a wide QRS (about 150 ms, three times the sinus width) and a T wave of the
# opposite polarity.
ECTOPIC_QRS = (Wave(1.40, 0.0, 0.030), Wave(-0.50, 0.075, 0.028))
ECTOPIC_T = Wave(-0.45, 0.34, 0.070)
GAUSS_REACH = 8.0  # sigmas either side; beyond, a wave is below 1e-14 of its peak


@dataclass(frozen=True)
class EcgRecipe:
    """An ECG-like case. Times are seconds from the start of the record."""
    seed: int
    duration_s: float
    heart_bpm: float  # resting sinus rate
    fs_hz: int = 1000
    hrv: float = 1.0  # scale of the heart-rate variability
    fast_bursts: tuple = ()  # (start_s, end_s, bpm): a run of fast rhythm; onset and end abrupt
    pauses: tuple = ()  # (after_s, rr_s): the first beat at or after after_s is followed by rr_s of silence
    dropped: tuple = ()  # after_s: the next P wave is not conducted (a P wave without QRS and T)
    ectopic: tuple = ()  # after_s: a wide ectopic beat comes early, then a compensatory pause
    wander_mV: float = 0.0  # baseline wander amplitude, two components within 0.1-0.5 Hz
    emg_bursts: tuple = ()  # (start_s, end_s): windows of band-limited (20-150 Hz) EMG-like noise
    emg_rms_mV: float = 0.0
    mains_mV: float = 0.0  # 50 Hz hum amplitude (plus its 150 Hz harmonic)
    baseline_V: float = 0.75  # where 0 mV sits
    gain_V_per_mV: float = 0.5  # the front end's gain (500)
    full_range: bool = False  # instead of baseline and gain: scale and shift to span exactly LOW..HIGH


@dataclass(frozen=True)
class ToneRecipe:
    """A test tone: v = offset + sum of amplitude * sin(2 pi f t), t = n / fs for n = 0 .. samples - 1."""
    fs_hz: int
    samples: int
    tones: tuple  # (amplitude_V, frequency_Hz)
    offset_V: float = 0.9


@dataclass(frozen=True)
class Beat:
    """One beat of the rhythm: its R peak (a dropped beat: where the R peak would have been), kind and the interval
    from the previous beat."""
    t: float
    kind: str  # "sinus", "ectopic", or "dropped" (a P wave without QRS)
    rr: float


CASES = {
    "ecg_sinus_hrv": EcgRecipe(
        seed=1101, duration_s=12.0, heart_bpm=72, hrv=1.5),
    "ecg_fast_burst": EcgRecipe(
        seed=1102, duration_s=15.0, heart_bpm=70, fast_bursts=((5.0, 10.0, 170),), wander_mV=0.08),
    "ecg_pauses_dropped": EcgRecipe(
        seed=1103, duration_s=15.0, heart_bpm=62, pauses=((3.5, 2.4),), dropped=(8.5, 12.0)),
    "ecg_ectopic": EcgRecipe(
        seed=1104, duration_s=14.0, heart_bpm=76, ectopic=(2.5, 6.5, 10.5), wander_mV=0.05),
    "ecg_wander_emg": EcgRecipe(
        seed=1105, duration_s=15.0, heart_bpm=80, wander_mV=0.40,
        emg_bursts=((3.0, 4.6), (8.8, 10.0), (12.5, 14.2)), emg_rms_mV=0.02, baseline_V=0.80),
    "ecg_mains_hum": EcgRecipe(
        seed=1106, duration_s=12.0, heart_bpm=66, mains_mV=0.04, wander_mV=0.05),
    "ecg_full_range": EcgRecipe(
        seed=1107, duration_s=15.0, heart_bpm=74, fast_bursts=((8.0, 11.0, 160),), ectopic=(3.0,),
        dropped=(5.5,), wander_mV=0.25, emg_bursts=((12.0, 13.5),), emg_rms_mV=0.02, full_range=True),
    # The thesis's test tones (Table 4.1): 100 Hz, and 200 Hz + 2 kHz.
    "tone_100hz": ToneRecipe(fs_hz=10_000, samples=10_000, tones=((0.8, 100.0),)),
    "tone_200hz_2khz": ToneRecipe(fs_hz=40_000, samples=10_000, tones=((0.4, 200.0), (0.4, 2000.0))),
}


# ------------------------------------------------------------------------------------------------------ rhythm
def _streams(seed: int):
    """Independent generators for the rhythm, the beat shapes, the wander, the EMG noise and the hum, so a change to
    one feature of a recipe leaves the others' draws as they were."""
    return [np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(5)]


def _fast_bpm(recipe: EcgRecipe, t: float):
    for start, end, bpm in recipe.fast_bursts:
        if start <= t < end:
            return bpm
    return None


def _sinus_rr(recipe: EcgRecipe, t: float, modulation, rng) -> float:
    """The sinus RR interval for a beat at time t: the base rate, its slow and respiratory swings, and jitter."""
    fast = _fast_bpm(recipe, t)
    depth = recipe.hrv * (FAST_HRV if fast else 1.0)
    swing = sum(a * np.sin(2 * np.pi * f * t + phase) for a, f, phase in modulation)
    return 60.0 / (fast or recipe.heart_bpm) * (1.0 + depth * (swing + JITTER * rng.standard_normal()))


def _modulation(rng):
    """(depth, frequency, phase) of the respiratory and the slow RR swings."""
    f_resp, f_slow = rng.uniform(0.2, 0.3), rng.uniform(0.08, 0.12)
    return ((RSA_DEPTH, f_resp, rng.uniform(0, 2 * np.pi)), (SLOW_DEPTH, f_slow, rng.uniform(0, 2 * np.pi)))


def beats(name: str) -> list:
    """The beats of the ECG case `name`, in time order: where its R peaks (and its dropped P waves) are."""
    recipe = _recipe(name)
    if not isinstance(recipe, EcgRecipe):
        raise SlopePairError(f"case {name} is not an ECG case")
    return _rhythm(recipe)[1]


def _rhythm(recipe: EcgRecipe):
    """(the RR swings as (depth, frequency, phase), the beats)."""
    rng = _streams(recipe.seed)[0]
    modulation = _modulation(rng)
    # Each arrhythmia acts once, on the first beat at or after its time.
    pending = sorted([(after, "pause", rr) for after, rr in recipe.pauses] +
                     [(after, "dropped", None) for after in recipe.dropped] +
                     [(after, "ectopic", None) for after in recipe.ectopic])
    last = recipe.duration_s - LAST_BEAT_MARGIN
    out = [Beat(FIRST_BEAT, "sinus", 60.0 / recipe.heart_bpm)]
    t = FIRST_BEAT
    while True:
        rr = _sinus_rr(recipe, t, modulation, rng)
        added = []
        if pending and pending[0][0] <= t:
            _, kind, pause = pending.pop(0)
            if kind == "pause":
                added = [Beat(t + pause, "sinus", pause)]
            elif kind == "dropped":
                # The sinus node keeps its pace: the P wave comes on time and the next conducted beat one RR later.
                rr2 = _sinus_rr(recipe, t + rr, modulation, rng)
                added = [Beat(t + rr, "dropped", rr), Beat(t + rr + rr2, "sinus", rr2)]
            else:
                # A full compensatory pause: the sinus beat after it comes two RR after the one before it.
                early = ECTOPIC_COUPLING * rr
                added = [Beat(t + early, "ectopic", early), Beat(t + 2 * rr, "sinus", 2 * rr - early)]
        else:
            added = [Beat(t + rr, "sinus", rr)]
        if added[-1].t > last:
            return modulation, out
        out.extend(added)
        t = added[-1].t


# ------------------------------------------------------------------------------------------------------- shapes
def _add_wave(mv: np.ndarray, fs: int, centre: float, amp: float, sigma: float) -> None:
    """Add one Gaussian to mv (sampled at n / fs) over the samples within GAUSS_REACH sigmas of its centre."""
    lo = max(0, int(np.ceil((centre - GAUSS_REACH * sigma) * fs)))
    hi = min(len(mv), int(np.floor((centre + GAUSS_REACH * sigma) * fs)) + 1)
    if lo < hi:
        t = np.arange(lo, hi) / fs
        mv[lo:hi] += amp * np.exp(-0.5 * ((t - centre) / sigma) ** 2)


def _beat_waves(beat: Beat, cycle: float, breathing: float, rng) -> list:
    """(centre s, amplitude mV, sigma s) of each wave of a beat. cycle: the cycle length (s) that sets PR and QT;
    breathing: -1..1, the phase of the breath (sets the R amplitude)."""
    cycle = min(max(cycle, 0.3), 1.2)  # beyond these the intervals stop scaling
    pr = 0.8 + 0.2 * cycle  # the PR interval shortens a little as the rate rises
    qt = np.sqrt(cycle)
    jitter = 1.0 + SHAPE_JITTER * rng.standard_normal(6)
    p = (beat.t + SINUS_P.at_s * pr, SINUS_P.amp_mV * jitter[0], SINUS_P.sigma_s)
    if beat.kind == "dropped":
        return [p]
    if beat.kind == "ectopic":
        qrs, t_wave = ECTOPIC_QRS, ECTOPIC_T
        waves = []
    else:
        qrs, t_wave = SINUS_QRS, SINUS_T
        waves = [p]
    for k, wave in enumerate(qrs):
        amp = wave.amp_mV * jitter[1 + k]
        if wave.amp_mV > 0:
            amp *= 1.0 + R_BREATHING * breathing
        waves.append((beat.t + wave.at_s, amp, wave.sigma_s))
    waves.append((beat.t + t_wave.at_s * qt, t_wave.amp_mV * jitter[5], t_wave.sigma_s * qt))
    return waves


def _bursts(t: np.ndarray, windows) -> np.ndarray:
    """1 inside each (start, end) window with raised-cosine edges EMG_RAMP long, 0 outside."""
    envelope = np.zeros_like(t)
    for start, end in windows:
        rise = np.clip((t - start) / EMG_RAMP, 0.0, 1.0)
        fall = np.clip((end - t) / EMG_RAMP, 0.0, 1.0)
        envelope = np.maximum(envelope, 0.5 - 0.5 * np.cos(np.pi * np.minimum(rise, fall)))
    return envelope


def synthesize_mv(recipe: EcgRecipe):
    """(t, mV, beats): the ECG-like record in millivolts at t = n / fs, before mapping to volts."""
    _, shape_rng, wander_rng, emg_rng, mains_rng = _streams(recipe.seed)
    fs = recipe.fs_hz
    n = _samples(recipe)
    t = np.arange(n) / fs
    mv = np.zeros(n)
    ((_, f_resp, phase_resp), _), rhythm = _rhythm(recipe)
    last_qrs = rhythm[0].t - rhythm[0].rr
    for beat in rhythm:
        breathing = np.sin(2 * np.pi * f_resp * beat.t + phase_resp)
        # An ectopic beat's repolarisation is as long as that of the sinus cycle it interrupts, not its coupling.
        cycle = beat.rr / ECTOPIC_COUPLING if beat.kind == "ectopic" else beat.t - last_qrs
        for centre, amp, sigma in _beat_waves(beat, cycle, breathing, shape_rng):
            _add_wave(mv, fs, centre, amp, sigma)
        if beat.kind != "dropped":
            last_qrs = beat.t
    if recipe.wander_mV:
        for share, (f_lo, f_hi) in ((0.7, (0.1, 0.2)), (0.3, (0.3, 0.5))):
            f, phase = wander_rng.uniform(f_lo, f_hi), wander_rng.uniform(0, 2 * np.pi)
            mv += share * recipe.wander_mV * np.sin(2 * np.pi * f * t + phase)
    if recipe.emg_bursts:
        spectrum = np.fft.rfft(emg_rng.standard_normal(n))
        freq = np.fft.rfftfreq(n, 1.0 / fs)
        spectrum[(freq < EMG_BAND[0]) | (freq > EMG_BAND[1])] = 0.0
        noise = np.fft.irfft(spectrum, n)
        mv += recipe.emg_rms_mV / np.sqrt(np.mean(noise**2)) * noise * _bursts(t, recipe.emg_bursts)
    if recipe.mains_mV:
        phase = mains_rng.uniform(0, 2 * np.pi, 2)
        mv += recipe.mains_mV * (np.sin(2 * np.pi * MAINS_HZ * t + phase[0]) +
                                 MAINS_THIRD * np.sin(2 * np.pi * 3 * MAINS_HZ * t + phase[1]))
    return t, mv, rhythm


# ------------------------------------------------------------------------------------------------------- cases
def generate(name: str) -> Waveform:
    """The case `name` as a Waveform in volts, inside LOW..HIGH."""
    recipe = _recipe(name)
    if isinstance(recipe, ToneRecipe):
        t = np.arange(recipe.samples) / recipe.fs_hz
        v = np.full(recipe.samples, recipe.offset_V)
        for amp, f in recipe.tones:
            v = v + amp * np.sin(2 * np.pi * f * t)
    else:
        t, mv, _ = synthesize_mv(recipe)
        if recipe.full_range:
            # Exact ends by construction; the clip only removes the last bit of rounding at the top.
            v = np.clip(LOW + (mv - mv.min()) * ((HIGH - LOW) / (mv.max() - mv.min())), LOW, HIGH)
        else:
            v = recipe.baseline_V + recipe.gain_V_per_mV * mv
    if v.min() < LOW or v.max() > HIGH:
        raise SlopePairError(f"case {name}: spans {v.min():.4f}..{v.max():.4f} V, outside {LOW:g}..{HIGH:g} V; "
                             "lower the gain or move the baseline")
    return Waveform(name, t, v)


def features(name: str) -> list:
    """What the case exercises, one phrase a feature (the file's comments and the README table say the same)."""
    recipe = _recipe(name)
    if isinstance(recipe, ToneRecipe):
        tones = " + ".join(f"{amp:g} V at {f:g} Hz" for amp, f in recipe.tones)
        return [f"test tone {recipe.offset_V:g} V + {tones} (thesis Table 4.1)"]
    scale = "" if recipe.hrv == 1 else f" x{recipe.hrv:g}"
    out = [f"PQRST beats at {recipe.heart_bpm:g} bpm, heart-rate variability{scale} (respiratory, slow, jitter)"]
    for start, end, bpm in recipe.fast_bursts:
        out.append(f"fast rhythm {bpm:g} bpm {start:g}-{end:g} s")
    for after, rr in recipe.pauses:
        out.append(f"sinus pause of {rr:g} s after {after:g} s (no wave for over 1.2 s: a 1 kHz 10-bit TDC overflows)")
    if recipe.dropped:
        out.append("dropped beats (P without QRS) after " + ", ".join(f"{a:g}" for a in recipe.dropped) + " s")
    if recipe.ectopic:
        out.append("wide ectopic beats with compensatory pauses after "
                   + ", ".join(f"{a:g}" for a in recipe.ectopic) + " s")
    if recipe.wander_mV:
        out.append(f"baseline wander {recipe.wander_mV:g} mV (0.1-0.5 Hz)")
    if recipe.emg_bursts:
        windows = ", ".join(f"{a:g}-{b:g}" for a, b in recipe.emg_bursts)
        out.append(f"EMG-like noise {EMG_BAND[0]:g}-{EMG_BAND[1]:g} Hz, {recipe.emg_rms_mV:g} mV rms, in {windows} s")
    if recipe.mains_mV:
        out.append(f"{MAINS_HZ:g} Hz mains hum {recipe.mains_mV:g} mV (and {MAINS_THIRD:g}x at {3 * MAINS_HZ:g} Hz)")
    if recipe.full_range:
        out.append(f"reaches both ends of {LOW:.2f}..{HIGH:.2f} V")
    return out


def mapping(recipe: EcgRecipe) -> str:
    """How millivolts become volts, in words."""
    if recipe.full_range:
        return f"scaled and shifted so the minimum is {LOW:.3f} V and the maximum {HIGH:.3f} V"
    return f"v = {recipe.baseline_V:g} V + {recipe.gain_V_per_mV:g} V/mV x ECG"


def comments(name: str) -> list:
    """The comment lines at the top of the case file."""
    recipe = _recipe(name)
    samples = _samples(recipe)
    lines = [f"case: {name}", f"generator: slope_pair.model.ecg ({GENERATOR})"]
    if isinstance(recipe, EcgRecipe):
        lines.append(f"seed: {recipe.seed}")
    lines.append(f"sample rate: {recipe.fs_hz} Hz, {samples} samples ({samples / recipe.fs_hz:g} s)")
    lines.extend(f"exercises: {phrase}" for phrase in features(name))
    if isinstance(recipe, EcgRecipe):
        lines.append(f"mapping: {mapping(recipe)}")
    return lines


def case_text(name: str) -> str:
    """The exact text of the case file `name`.csv."""
    return format_case(generate(name), comments(name))


def readme_text(sizes: dict) -> str:
    """The folder's README.md: the case table (sizes: name -> bytes) and how to regenerate."""
    rows = []
    for name, recipe in CASES.items():
        samples = _samples(recipe)
        rows.append(f"| `{name}.csv` | {'; '.join(features(name))} | {recipe.fs_hz / 1000:g} kHz "
                    f"| {samples / recipe.fs_hz:g} s | {sizes[name] / 1000:.1f} kB |")
    return "\n".join([
        "# Model cases",
        "",
        "Input waveforms of the behavioural model (`slope_pair.model`), written by `slope_pair/model/ecg.py` from",
        "the seeded recipes in its `CASES`. Each file: `#` comment lines (case, generator, seed, sample rate, what",
        "it exercises, mapping to volts), the header `time_s,vin_V`, then one row a sample (time with the fewest",
        "decimals that are exact, voltage to 1 uV). Every case stays within "
        f"{LOW:.2f}..{HIGH:.2f} V (5 %..95 % of VDD = {VDD:g} V);",
        f"`ecg_full_range` reaches both ends. Each file is under {MAX_FILE_BYTES // 1000} kB.",
        "",
        "| case | exercises | sample rate | duration | size |",
        "|---|---|---|---|---|",
        *rows,
        "",
        f"Regenerate with `{GENERATOR}`; `python -m slope_pair.model.ecg --check` (and",
        "`tests/test_model_cases.py`) compares every file, this one included, byte for byte with the generator's",
        "output. This file is written by the generator too: edit the recipes, not the table.",
        "",
        "`slope_pair.model.waveform.read_case` reads a case; it refuses, with one line naming the file and line,",
        f"a file over {MAX_CASE_BYTES // 2**20} MiB (checked before reading), an empty file, a missing column, a row",
        "with the wrong number of fields, a field that is not a number, NaN or infinity, a time that does not",
        f"increase, a voltage outside 0..VDD and fewer than {MIN_SAMPLES} samples.",
        "",
    ])


def outputs() -> dict:
    """file name -> exact text, for every case and the README."""
    texts = {f"{name}.csv": case_text(name) for name in CASES}
    texts["README.md"] = readme_text({name: len(texts[f"{name}.csv"].encode()) for name in CASES})
    return texts


def write_cases(folder: Path = CASES_DIR) -> list:
    """Write every case file and the README into folder, each atomically; returns the paths."""
    paths = []
    for file_name, text in outputs().items():
        write_atomic(Path(folder) / file_name, text)
        paths.append(Path(folder) / file_name)
    return paths


def check_cases(folder: Path = CASES_DIR) -> list:
    """One line for each file in folder that is missing or differs from the generator's output (empty: all match)."""
    problems = []
    for file_name, text in outputs().items():
        path = Path(folder) / file_name
        if not path.is_file():
            problems.append(f"{path}: missing")
            continue
        found = path.read_bytes()
        if found != text.encode():
            problems.append(f"{path}:{_first_difference(found.decode(errors='replace'), text)}: "
                            "differs from the generator's output")
    return problems


def _first_difference(found: str, expected: str) -> int:
    a, b = found.split("\n"), expected.split("\n")
    for number, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return number
    return min(len(a), len(b)) + 1


def _samples(recipe) -> int:
    return recipe.samples if isinstance(recipe, ToneRecipe) else int(round(recipe.duration_s * recipe.fs_hz))


def _recipe(name: str):
    try:
        return CASES[name]
    except KeyError:
        raise SlopePairError(f"unknown case {name!r} (cases: {', '.join(CASES)})") from None


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m slope_pair.model.ecg", description=__doc__.splitlines()[0])
    action = parser.add_mutually_exclusive_group(required=True)
    action.add_argument("--write", action="store_true", help="regenerate every case file and README.md")
    action.add_argument("--check", action="store_true", help="exit 1 if any file differs from the generator")
    parser.add_argument("--dir", type=Path, default=CASES_DIR, help=f"the case folder (default {CASES_DIR})")
    args = parser.parse_args(argv)
    try:
        if args.write:
            for path in write_cases(args.dir):
                print(f"{path}: {path.stat().st_size} bytes")
            return 0
        problems = check_cases(args.dir)
    except SlopePairError as exc:
        print(str(exc).splitlines()[0], file=sys.stderr)
        return exc.exit_code
    for line in problems:
        print(line, file=sys.stderr)
    if not problems:
        print(f"{len(CASES) + 1} files in {args.dir} match the generator")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
