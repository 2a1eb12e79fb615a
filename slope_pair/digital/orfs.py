"""The SAR logic through OpenROAD-flow-scripts (platform sky130hd): RTL to a routed, extracted macro in a run folder.

The committed flow settings are blocks/sar_logic/flow/config.mk; this module writes, into the run folder, the SDC
(slope_pair.digital.constraints, from the table), a config.mk that sets the paths, the RTL's parameters and the
timing corners from the table and includes the committed one, and runs `make -f $FLOW_HOME/Makefile` there with
WORK_HOME redirected, so results, logs, objects and reports all land in the run folder and nothing in $FLOW_HOME.
"""
import os
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from .. import BLOCKS
from ..errors import MissingTool, SlopePairError
from ..kit import require_kit, require_tool
from ..runs import write_atomic
from ..signoff._proc import last_error_line, run_logged
from . import constraints as C

FLOW_SOURCES = BLOCKS / "sar_logic" / "flow"
DEFAULT_FLOW_HOME = "/opt/orfs/flow"
PLATFORM = "sky130hd"
NUM_CORES = 2  # CI's two cores
DEFAULT_SEED = 1  # OR_SEED: the detailed router's seed, the flow's only random choice

# Masters that carry no logic: the flow's filler and well-tap cells (no devices in their layout) and decaps
# (devices, but no signal pins). Counted apart from the logic cells.
PHYSICAL_ONLY = re.compile(r"__(fill|tapvpwrvgnd|decap|fakediode|diode)_")


@dataclass(frozen=True)
class FlowResult:
    run_dir: Path
    sdc: Path  # the SDC the flow read (and the STA reads)
    gds: Path  # 6_final.gds: the cells' layouts merged in
    netlist: Path  # 6_final.v: the routed structural netlist (physical-only cells left out)
    def_: Path  # 6_final.def
    odb: Path  # 6_final.odb
    spef: Path  # 6_final.spef: OpenRCX with the platform's rules
    cells: int  # logic cells (every DEF component but fill, tap and decap)
    physical_cells: dict = field(default_factory=dict)  # master -> count of the physical-only ones
    die_um: tuple = (0.0, 0.0)  # width, height
    runtime_s: float = 0.0
    step_runtimes_s: dict = field(default_factory=dict)  # ORFS step -> elapsed s (from its logs)

    @property
    def die_area_um2(self) -> float:
        return self.die_um[0] * self.die_um[1]


def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", DEFAULT_FLOW_HOME))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM).is_dir():
        raise MissingTool(f"missing tool: OpenROAD-flow-scripts (no Makefile or platform {PLATFORM} under "
                          f"FLOW_HOME={home})")
    return home


def config_text(run_dir: Path, sdc: Path, seed: int = DEFAULT_SEED) -> str:
    """The run folder's config.mk: paths, the RTL's parameters and the timing corners from the table, then the
    committed settings."""
    kit = require_kit()
    params = " ".join(f"{name} {value}" for name, value in C.rtl_parameters().items())
    corners = C.flow_corners()
    lines = [
        "# Written by slope_pair.digital.orfs; the flow's settings are in the included file.",
        f"export SP_RTL = {C.RTL}",
        f"export SP_SDC = {sdc}",
        f"export SP_TOP_PARAMS = {params}",
        f"export SP_FLOW_DIR = {FLOW_SOURCES}",
        f"export OR_SEED = {seed}",
        # every sign-off corner is a corner of the flow too, so its repairs (slew, hold) hold at each of them
        f"export CORNERS = {' '.join(corners)}",
    ]
    lines += [f"export {name.upper()}_LIB_FILES = {C.liberty_path(kit, c.liberty)}" for name, c in corners.items()]
    lines.append(f"include {FLOW_SOURCES / 'config.mk'}")
    return "\n".join(lines) + "\n"


def results_dir(run_dir: Path) -> Path:
    return Path(run_dir) / "results" / PLATFORM / C.TOP / "base"


def logs_dir(run_dir: Path) -> Path:
    return Path(run_dir) / "logs" / PLATFORM / C.TOP / "base"


def run_flow(run_dir: Path, seed: int = DEFAULT_SEED, reuse: bool = False) -> FlowResult:
    """Run the flow in run_dir (made if absent); reuse=True returns an existing finished run without running."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if reuse and (results_dir(run_dir) / "6_final.gds").is_file():
        return read_result(run_dir, run_dir / f"{C.TOP}.sdc")
    home = flow_home()
    for tool in ("make", "yosys", "openroad", "klayout"):
        require_tool(tool)
    sdc = run_dir / f"{C.TOP}.sdc"
    write_atomic(sdc, C.sdc_text())
    config = run_dir / "config.mk"
    write_atomic(config, config_text(run_dir, sdc, seed))
    log = run_dir / "flow.log"
    cmd = ["make", "-f", home / "Makefile", f"DESIGN_CONFIG={config}", f"WORK_HOME={run_dir}",
           f"NUM_CORES={NUM_CORES}", f"FLOW_HOME={home}"]
    # yosys-abc hangs with a long TMPDIR (flow notes)
    start = time.monotonic()
    code, text = run_logged(cmd, run_dir, log, env={"TMPDIR": "/tmp", "FLOW_HOME": home})
    elapsed = time.monotonic() - start
    if code != 0:
        step = failed_step(text)
        step_log = logs_dir(run_dir) / f"{step}.log" if step else log
        detail = last_error_line(step_log.read_text(errors="replace")) if step_log.is_file() else last_error_line(text)
        raise SlopePairError(f"ORFS step {step or '?'} failed: {detail} (log: {step_log if step_log.is_file() else log})")
    return read_result(run_dir, sdc, elapsed)


def failed_step(make_output: str) -> str | None:
    """The ORFS step make stopped at (`make[1]: *** [...: do-5_2_route] Error 1` -> 5_2_route)."""
    steps = re.findall(r"\*\*\* \[[^\]]*?do-([0-9][\w]*)\] Error", make_output)
    if steps:
        return steps[0]
    targets = re.findall(r"\*\*\* \[[^\]]*/(\d_[\w]+)\.\w+\] Error", make_output)
    return targets[0] if targets else None


def read_result(run_dir: Path, sdc: Path, runtime_s: float = 0.0) -> FlowResult:
    run_dir, sdc = Path(run_dir).resolve(), Path(sdc).resolve()
    res = results_dir(run_dir)
    files = {k: res / f"6_final.{k}" for k in ("gds", "v", "def", "odb", "spef")}
    missing = [p.name for p in files.values() if not p.is_file() or p.stat().st_size == 0]
    if missing:
        raise SlopePairError(f"ORFS finished without {', '.join(missing)} in {res}")
    masters = def_components(files["def"])
    physical = {m: n for m, n in sorted(masters.items()) if PHYSICAL_ONLY.search(m)}
    cells = sum(n for m, n in masters.items() if m not in physical)
    return FlowResult(run_dir=Path(run_dir), sdc=Path(sdc), gds=files["gds"], netlist=files["v"], def_=files["def"],
                      odb=files["odb"], spef=files["spef"], cells=cells, physical_cells=physical,
                      die_um=def_die_um(files["def"]), runtime_s=runtime_s,
                      step_runtimes_s=step_runtimes(logs_dir(run_dir)))


def def_component_instances(def_path: Path) -> list:
    """(instance, master) of a DEF's COMPONENTS section, in order."""
    text = Path(def_path).read_text(errors="replace")
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise SlopePairError(f"{Path(def_path).name}: no COMPONENTS section")
    found = re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(2), flags=re.M)
    if len(found) != int(section.group(1)):
        raise SlopePairError(f"{Path(def_path).name}: COMPONENTS says {section.group(1)}, lists {len(found)}")
    return [(name.replace("\\", ""), master) for name, master in found]


def def_components(def_path: Path) -> dict:
    """{master: count} of a DEF's COMPONENTS section."""
    counts = {}
    for _, master in def_component_instances(def_path):
        counts[master] = counts.get(master, 0) + 1
    return counts


def def_die_um(def_path: Path) -> tuple:
    text = Path(def_path).read_text(errors="replace")
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+)", text, flags=re.M)
    die = re.search(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", text, flags=re.M)
    if not units or not die:
        raise SlopePairError(f"{Path(def_path).name}: no UNITS or DIEAREA")
    scale = int(units.group(1))
    x0, y0, x1, y1 = (int(v) for v in die.groups())
    return ((x1 - x0) / scale, (y1 - y0) / scale)


def step_runtimes(log_dir: Path) -> dict:
    """{step: elapsed s} from the `Elapsed time: [H:]M:SS.ss` lines of each ORFS step log (summed: a step may run
    more than one program)."""
    out = {}
    for log in sorted(Path(log_dir).glob("*.log")):
        found = re.findall(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)", log.read_text(errors="replace"))
        if found:
            out[log.stem] = sum(int(h or 0) * 3600 + int(m) * 60 + float(s) for h, m, s in found)
    return out
