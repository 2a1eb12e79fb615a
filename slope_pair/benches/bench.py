"""One bench run: an xschem bench template with CACE{name} placeholders, netlisted, filled and run by ngspice.

The same template runs under CACE. To give the same deck, this does what CACE 2.13 does for an ngspice parameter
(cace/parameter/parameter_ngspice.py): the template and a copy of the DUT symbol marked `type=primitive` go into the
run folder, xschem netlists the bench there with the kit's rc only (so the DUT is one instance line, not a subcircuit
expansion), and the bench includes the DUT netlist by path (CACE{DUT_path}). The reserved names are CACE's:
PDK_ROOT, PDK, DUT_path, DUT_name, simpath (the run folder), filename (the template's stem), N (0 here; the index of
the condition set under CACE), jobs. A bench writes its results to CACE{simpath}/CACE{filename}_CACE{N}.data, the
file CACE reads (one row a line, space-separated), and may write side files next to it.
"""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import BUILD, ngspice, xschem
from ..errors import SlopePairError
from ..kit import PDK_NAME, require_kit
from ..runs import write_atomic

RESERVED = ("PDK_ROOT", "PDK", "DUT_path", "DUT_name", "simpath", "filename", "N", "jobs")


@dataclass(frozen=True)
class BenchRun:
    run_dir: Path
    name: str  # the template's stem = CACE{filename}
    N: int
    deck: Path  # the filled deck ngspice ran
    log: str

    def result_file(self, suffix: str = "") -> Path:
        """CACE{simpath}/CACE{filename}_CACE{N}<suffix>.data; suffix '' is the file CACE reads."""
        return self.run_dir / f"{self.name}_{self.N}{suffix}.data"

    def table(self, columns: list, suffix: str = "", rows: int = None) -> list:
        """The rows of result_file(suffix), read by ngspice.read_table (one-line errors; `rows`: how many it holds)."""
        return ngspice.read_table(self.result_file(suffix), columns, rows)


def stale_results(run_dir: Path, name: str, N: int) -> list:
    """Result files of the bench `name` at index N already in run_dir (<name>_<N>.data and <name>_<N>_<suffix>.data):
    left from an earlier run, they would be read as this run's."""
    pattern = re.compile(rf"{re.escape(name)}_{N}(_\w+)?\.data")
    return sorted(p for p in Path(run_dir).glob(f"{name}_{N}*.data") if pattern.fullmatch(p.name))


def primitive_symbol(symbol: Path, dest_dir: Path) -> Path:
    """Copy the DUT symbol into dest_dir as a primitive (CACE's conversion), so netlisting stops at its pins."""
    symbol = Path(symbol)
    if not symbol.is_file():
        raise SlopePairError(f"no DUT symbol {symbol}")
    text = symbol.read_text()
    if "type=subcircuit" not in text:
        raise SlopePairError(f"DUT symbol {symbol} is not type=subcircuit; CACE could not use it either")
    out = Path(dest_dir) / symbol.name
    write_atomic(out, text.replace("type=subcircuit", "type=primitive"))
    return out


def netlist_bench(template: Path, run_dir: Path, dut_symbol: Path) -> Path:
    """Netlist the bench template inside run_dir, the DUT as a primitive instance; returns the netlist path."""
    template = Path(template)
    if template.suffix != ".sch" or not template.is_file():
        raise SlopePairError(f"no xschem bench template {template}")
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    copy = run_dir / template.name
    shutil.copyfile(template, copy)
    primitive_symbol(dut_symbol, run_dir)
    return xschem.netlist(copy, run_dir, lvs=False, testbench=True)


def run_bench(template: Path, run_dir: Path, values: dict, dut_netlist: Path, dut_symbol: Path, N: int = 0,
              spiceinit: str = ngspice.SPICEINIT, benign=None) -> BenchRun:
    """Netlist `template` in run_dir, fill its placeholders from `values` (plus the reserved names), run ngspice (with
    `spiceinit` as the run folder's .spiceinit; `benign` log lines as ngspice.run takes them)."""
    kit = require_kit()
    dut_netlist = Path(dut_netlist).resolve()
    if not dut_netlist.is_file():
        raise SlopePairError(f"no DUT netlist {dut_netlist}")
    clash = sorted(set(values) & set(RESERVED))
    if clash:
        raise SlopePairError(f"bench value `{clash[0]}` is a reserved CACE name; the runner sets it")
    run_dir = Path(run_dir).resolve()
    name = Path(template).stem
    text = netlist_bench(template, run_dir, dut_symbol).read_text()
    reserved = {
        "PDK_ROOT": kit.root, "PDK": PDK_NAME, "DUT_path": dut_netlist, "DUT_name": Path(dut_symbol).stem,
        "simpath": run_dir, "filename": name, "N": N, "jobs": 1,
    }
    deck = use_kit_library(ngspice.substitute(text, {**values, **reserved}), kit)
    # A result the bench fails to write must be missing, not an earlier run's file of the same name.
    for old in stale_results(run_dir, name, N):
        old.unlink()
    log = ngspice.run(deck, run_dir, name=f"{name}_filled", spiceinit=spiceinit, benign=benign)
    return BenchRun(run_dir, name, N, run_dir / f"{name}_filled.spice", log)


# The kit's combined library loads every device family and the legacy discrete models in each section: about 6 s of
# parsing a ngspice run and 1.4 s a Monte Carlo draw (mc_source re-reads the deck), most of a short bench. Plain
# ngspice runs read a library of the same sections that includes, by absolute path into the kit, only the files the
# FET and MIM models need (parameters, models_global, models_fet, models_capacitors), in the kit's order. The same
# model cards in the same order: the same figures and the same Monte Carlo draws (tests/test_bench_library.py runs a
# Monte Carlo op and a transient both ways and requires identical numbers). CACE runs keep the kit's own library.
MODEL_FILES = re.compile(r"^continuous/(parameters_\w+|models_global|models_fet|models_capacitors)\.spice$")


def kit_library(kit=None) -> Path:
    """The reduced combined library (build/kitlib/sky130.lib.spice), written once a kit (rewritten when the kit's
    library is newer). Every `.lib` section of the kit's keeps its `.param` lines and the includes MODEL_FILES
    matches, made absolute."""
    kit = kit or require_kit()
    source = Path(kit.pdk) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not source.is_file():
        raise SlopePairError(f"no combined model library {source}")
    out = BUILD / "kitlib" / "sky130.lib.spice"
    if out.is_file() and out.stat().st_mtime >= source.stat().st_mtime and str(source.parent) in out.read_text():
        return out
    lines, sections = [], 0
    for raw in source.read_text().splitlines():
        line = raw.strip()
        low = line.lower()
        if low.startswith(".lib ") or low.startswith(".endl") or low.startswith(".param "):
            lines.append(line)
            sections += low.startswith(".lib ")
        elif low.startswith(".include "):
            name = line.split(None, 1)[1].strip().strip("\"'")
            if MODEL_FILES.match(name):
                lines.append(f".include {source.parent / name}")
    if sections == 0:
        raise SlopePairError(f"model library {source} has no .lib sections")
    header = [f"* generated by slope_pair.benches.bench.kit_library from {source}: the same sections, only the FET and",
              "* MIM model files (see the module notes). Do not edit; delete to regenerate."]
    write_atomic(out, "\n".join(header + lines) + "\n")
    return out


def use_kit_library(deck: str, kit) -> str:
    """The filled deck with the kit's combined library replaced by kit_library()'s (same section names)."""
    full = str(Path(kit.pdk) / "libs.tech" / "combined" / "sky130.lib.spice")
    if full not in deck:
        raise SlopePairError(f"bench deck does not load the kit's combined library {full}")
    return deck.replace(full, str(kit_library(kit)))


def fmt(value) -> str:
    """A number as a bench placeholder value: plain SPICE-readable text, exact for the floats we pass."""
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    return str(value)


def check_dut(view: str, dut, spec=None, corner_set: str = None) -> Path:
    """Every block suite's entry check: the kit is there (`nokit` otherwise), the view is known, the DUT netlist
    exists (returned resolved) and, given a spec, the corner set is one of its sets; one-line errors."""
    from ..kit import require_kit
    from ..spec import VIEWS

    require_kit()
    if view not in VIEWS:
        raise SlopePairError(f"unknown view `{view}` (one of {', '.join(VIEWS)})")
    dut = Path(dut).resolve()
    if not dut.is_file():
        raise SlopePairError(f"no DUT netlist {dut}")
    if spec is not None and corner_set not in spec.corner_sets:
        raise SlopePairError(f"unknown corner set `{corner_set}`")
    return dut
