import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
VC_PARAMETER = re.compile(r"^\.param\s+vc\s*=\s*(\S+)\s*$", re.IGNORECASE)
CONDITIONS = re.compile(r"^\* run at ([^,]+, [^,]+ V, [^,]+ C)")


def figures(path):
    """Every 'name = number' line of an ngspice or post log, each name once."""
    found = {}
    for number, line in enumerate(pathlib.Path(path).read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}, line {number}: {name} = {word} is not a number") from None
        if name in found and found[name] != value:
            raise ValueError(f"{path}, line {number}: {name} printed twice with different values")
        found[name] = value
    return found


def temperature(log):
    """The one temperature that every analysis of an ngspice log ran at."""
    values = {float(match) for match in TEMPERATURE.findall(pathlib.Path(log).read_text(errors="replace"))}
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} analysis temperatures, expected one")
    return values.pop()


def deck_vc(deck):
    """vc of a run from the deck as it ran: ngspice takes the last .param vc line."""
    values = [VC_PARAMETER.match(line).group(1) for line in pathlib.Path(deck).read_text().splitlines()
              if VC_PARAMETER.match(line)]
    if not values:
        raise ValueError(f"{deck}: no .param vc line")
    return float(values[-1])


def run_folders(folder, needs):
    """Run folders under a signoff sim --out folder that hold every file in needs."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise ValueError(f"{folder}: no such folder; run make plots first")
    runs = sorted(log.parent for log in folder.rglob("run.log"))
    if not runs:
        raise ValueError(f"{folder}: no run.log below it")
    for run in runs:
        for name in needs:
            if not (run / name).is_file():
                raise ValueError(f"{run}: no {name}")
    return runs


def response_runs(folder):
    """{(vc, temperature): run folder} for the response testbench."""
    found = {}
    for run in run_folders(folder, ("run.log", "response_record")):
        values = figures(run / "run.log")
        for name in ("vc_volts", "f3db_khz"):
            if name not in values:
                raise ValueError(f"{run / 'run.log'}: no {name}")
        key = (round(values["vc_volts"], 6), temperature(run / "run.log"))
        if key in found:
            raise ValueError(f"{run}: vc {key[0]} V at {key[1]} C also ran in {found[key]}")
        found[key] = run
    return found


def f3db_khz(run):
    return figures(pathlib.Path(run) / "run.log")["f3db_khz"]


def thd_runs(folder):
    """{vc: THD in dBc} for the thd testbench at one temperature."""
    found = {}
    for run in run_folders(folder, ("run.log", "run.sp", "post.log")):
        values = figures(run / "post.log")
        if "thd_dbc" not in values:
            raise ValueError(f"{run / 'post.log'}: no thd_dbc")
        vc = round(deck_vc(run / "run.sp"), 6)
        if vc in found:
            raise ValueError(f"{run}: vc {vc} V ran twice")
        found[vc] = values["thd_dbc"]
    return found


def deck_conditions(deck):
    """Process, supply and temperature of a run, from the first line that signoff writes into its deck."""
    with open(deck) as lines:
        match = CONDITIONS.match(lines.readline())
    if not match:
        raise ValueError(f"{deck}: the first line names no process, supply and temperature")
    return match.group(1)


def noise_runs(folder):
    """{vc: run folder} for the noise testbench at one corner and temperature."""
    found = {}
    corners = set()
    for run in run_folders(folder, ("run.log", "run.sp", "noise_spectrum")):
        values = figures(run / "run.log")
        for name in ("noise_1k_nv", "noise_uv"):
            if name not in values:
                raise ValueError(f"{run / 'run.log'}: no {name}")
        corners.add((deck_conditions(run / "run.sp"), temperature(run / "run.log")))
        vc = round(deck_vc(run / "run.sp"), 6)
        if vc in found:
            raise ValueError(f"{run}: vc {vc} V also ran in {found[vc]}")
        found[vc] = run
    if len(corners) != 1:
        raise ValueError(f"{folder}: runs at {len(corners)} corners, expected one")
    return found


def thd_amplitude_runs(folder):
    """{(conditions, vc, vpp): THD in dBc} for the THD-against-amplitude testbench."""
    found = {}
    for run in run_folders(folder, ("run.log", "run.sp", "post.log")):
        values = figures(run / "post.log")
        if "thd_dbc" not in values:
            raise ValueError(f"{run / 'post.log'}: no thd_dbc")
        printed = figures(run / "run.log")
        if "vpp_volts" not in printed:
            raise ValueError(f"{run / 'run.log'}: no vpp_volts")
        key = (deck_conditions(run / "run.sp"), round(deck_vc(run / "run.sp"), 6), round(printed["vpp_volts"], 6))
        if key in found:
            raise ValueError(f"{run}: {key} ran twice")
        found[key] = values["thd_dbc"]
    return found


def require(found, wanted, what):
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ValueError(f"no run of {what} at {', '.join(map(str, missing))}")


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SystemExit(f"{sys.executable} has no matplotlib: install python3-matplotlib or give make PYTHON=") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot
