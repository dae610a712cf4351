"""ngspice sessions on the kit's models: one process for each table."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

MODELS = "ihp-sg13g2/libs.tech/ngspice"
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"

# a log line of any of these voids the run
ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such command"
                   r"|unable to open|undefined parameter|singular matrix|gmin stepping failed|could not find",
                   re.I | re.M)


class SimulationError(RuntimeError):
    """A run that ngspice did not finish, or whose output can't be read."""


def usable_cores():
    """Cores this process may run on, which under taskset is fewer than the machine has."""
    return len(os.sched_getaffinity(0)) or 1


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise SimulationError(f"no ihp-sg13g2 kit under PDK_ROOT ({root!r})")
    return Path(root)


def model_lines(corner):
    """Kit device models, temperature and supply parameter of a corner."""
    models = pdk_root() / MODELS / "models" / "cornerMOSlv.lib"
    return [f".lib {models} mos_{corner.process}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
            f".option {OPTIONS}"]


def write_spiceinit(folder):
    osdi = sorted((pdk_root() / MODELS / "osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError("the kit has no OSDI device models under libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in osdi)]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fine_edge(folder, corner, netlist, circuit, output, stop):
    """Time of the output's last rising 50 % point and its 20 to 80 % slew, from ngspice's own measures in one
    batch run with a 0.2 ps step. circuit: the sources, instance, loads and initial conditions."""
    vdd = corner.vdd
    lines = [f"* {output} at a 0.2 ps step", *model_lines(corner), f".include {netlist}", *circuit,
             ".control", f"tran 0.02p {stop:g} 0 0.2p",
             f"meas tran delay when v({output})={0.5 * vdd:g} rise=last",
             f"meas tran low when v({output})={0.2 * vdd:g} rise=last",
             f"meas tran high when v({output})={0.8 * vdd:g} rise=last", "print delay low high", ".endc", ".end"]
    folder = Path(folder)
    (folder / "reference.sp").write_text("\n".join(lines) + "\n")
    write_spiceinit(folder)
    done = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("delay", "low", "high"):
            values[words[0]] = float(words[2])
    if set(values) != {"delay", "low", "high"}:
        raise SimulationError(f"the fine run of {output} printed no delay, low and high:\n{done.stdout[-2000:]}")
    return values["delay"], values["high"] - values["low"]


class Session:
    """One ngspice process in pipe mode. Each transient writes its vectors to a file, which is read back."""

    def __init__(self, folder, deck, name="session"):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder)
        self.name = name
        self.runs = 0
        self.marker = 0
        self.log = open(self.folder / f"{name}.log", "w")
        (self.folder / f"{name}.sp").write_text(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command(f"source {name}.sp")

    def command(self, *lines):
        """Send lines, wait for them to finish, return what ngspice printed. Any error line raises."""
        self.marker += 1
        mark = f"@@done{self.marker}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError(f"{self.name}: ngspice has exited") from error
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError(f"{self.name}: ngspice exited during: {lines[0][:80]}")
            self.log.write(line)
            if line.strip() == mark:
                break
            output.append(line)
        text = "".join(output)
        found = ERROR.search(text)
        if found:
            raise SimulationError(f"{self.name}: ngspice reported '{found.group(0).strip()}' during: {lines[0][:80]}")
        return text

    def alter_pwl(self, source, points):
        pairs = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
        return f"alter @{source}[pwl] = [ {pairs} ]"

    def transient(self, stop, step, vectors, setup=()):
        """Run a transient after the setup lines and return {vector: array} with 'time'."""
        self.runs += 1
        data = f"run{self.runs}.txt"
        path = self.folder / data
        if path.exists():
            path.unlink()
        self.command(*setup, f"tran {step / 10:.4e} {stop:.6e} 0 {step:.4e}",
                     f"wrdata {data} {' '.join(vectors)}", "destroy all")
        return read_wrdata(path, vectors, stop)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


def read_wrdata(path, vectors, stop):
    """Columns of wrdata with wr_singlescale unset: a time column before every vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"ngspice wrote no data to {path.name}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path.name}: unreadable data ({error})") from error
    if table.shape[1] != 2 * len(vectors) or table.shape[0] < 2:
        raise SimulationError(f"{path.name}: {table.shape[1]} columns for {len(vectors)} vectors")
    if not np.isfinite(table).all():
        raise SimulationError(f"{path.name}: data holds nan or inf")
    found = {"time": table[:, 0]}
    if found["time"][-1] < stop * 0.9999:
        raise SimulationError(f"{path.name}: the run stopped at {found['time'][-1]:.4g} s of {stop:.4g} s")
    for index, name in enumerate(vectors):
        found[name] = table[:, 2 * index + 1]
    path.unlink()
    return found
