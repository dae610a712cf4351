"""Corners of the specification, read from the project's sign-off configuration."""

import tomllib
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    library: str
    params: tuple = ()

    def parameter(self, name):
        found = dict(self.params)
        if name not in found:
            raise ValueError(f"corner {self.name} has no parameter {name}")
        return found[name]


def read(config):
    """The corners of a configuration and the files it includes."""
    config = Path(config)
    if not config.is_file():
        raise FileNotFoundError(f"no configuration at {config}")
    data = tomllib.loads(config.read_text())
    corners = list(data.get("corner", []))
    for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        corners += read_raw(Path(included))
    found = []
    for entry in corners:
        try:
            libraries = entry["lib"]
            params = tuple(sorted(entry.get("params", {}).items()))
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                Path(libraries[0]).stem, params))
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise ValueError(f"{config}: a corner lacks name, process, vdd, temp or lib ({error})") from error
    if not found:
        raise ValueError(f"{config}: no corners")
    return found


def read_raw(path):
    if not path.is_file():
        raise FileNotFoundError(f"no included file at {path}")
    return tomllib.loads(path.read_text()).get("corner", [])
