"""The fit tables of design/fits: writing them, and reading them without extrapolation."""

import json
import math
from pathlib import Path

WRITTEN_BY = "isoquart fit"


class FitError(ValueError):
    """A fit that is missing, garbled, or outside its error limit."""


def check_error(error, limit, where):
    """A fit's error must be a finite number within its limit."""
    if not isinstance(error, (int, float)) or not math.isfinite(error):
        raise FitError(f"{where}: fit error {error!r} is not a number")
    if error > limit:
        raise FitError(f"{where}: fit error {error:.4g} is past its limit of {limit:g}")
    return error


def worst(entries, key):
    """The entry with the greatest KEY."""
    if not entries:
        raise FitError(f"no entries to pick the worst {key} from")
    return max(entries, key=lambda entry: entry[key])


def _clean(value):
    if isinstance(value, float):
        if not math.isfinite(value):
            raise FitError(f"value {value} is not finite")
        return float(f"{value:.6g}")
    if isinstance(value, dict):
        return {key: _clean(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_clean(item) for item in value]
    return value


def write(folder, table):
    """Write TABLE (a dict with device, kind, keys, model_file and entries) to FOLDER/DEVICE.json."""
    for key in ("device", "kind", "keys", "model_file", "entries"):
        if key not in table:
            raise FitError(f"fit table has no {key}")
    data = {"written_by": f"{WRITTEN_BY} from {table['model_file']}", **_clean(table)}
    path = Path(folder) / f"{table['device']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


class Table:
    """One device's fit table."""

    def __init__(self, data, where):
        if not isinstance(data, dict) or not str(data.get("written_by", "")).startswith(f"{WRITTEN_BY} from "):
            raise FitError(f"{where}: not a table written by {WRITTEN_BY}")
        for key in ("device", "kind", "keys", "model_file", "entries"):
            if key not in data:
                raise FitError(f"{where}: no {key}")
        if not isinstance(data["entries"], list) or not data["entries"]:
            raise FitError(f"{where}: no entries")
        self.data = data
        self.where = where
        self.device = data["device"]
        self.kind = data["kind"]
        self.keys = list(data["keys"])
        for number, entry in enumerate(data["entries"]):
            missing = [key for key in self.keys if key not in entry]
            if missing:
                raise FitError(f"{where}: entry {number} has no {', '.join(missing)}")

    def values(self, key):
        return sorted({entry[key] for entry in self.data["entries"]}, key=str)

    def entry(self, **wanted):
        """The entry at exactly these keys; a value that was not fitted is refused, never extrapolated."""
        missing = [key for key in self.keys if key not in wanted]
        extra = [key for key in wanted if key not in self.keys]
        if missing or extra:
            raise FitError(f"{self.where}: entries are keyed by {', '.join(self.keys)}")
        candidates = self.data["entries"]
        for key in self.keys:
            value = wanted[key]
            matching = [entry for entry in candidates if _same(entry[key], value)]
            if not matching:
                known = ", ".join(str(item) for item in sorted({entry[key] for entry in candidates}, key=str))
                raise FitError(f"{self.where}: {self.device} has no fit at {key} = {value} (fitted: {known})")
            candidates = matching
        if len(candidates) > 1:
            raise FitError(f"{self.where}: {len(candidates)} entries at {wanted}")
        return candidates[0]

    def __getitem__(self, key):
        return self.data[key]


def _same(a, b):
    if isinstance(a, (int, float)) and isinstance(b, (int, float)):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=1e-12)
    return a == b


_LOADED = {}


def load(folder, device):
    """The fit table of DEVICE in FOLDER; a file read before and unchanged since is not parsed again."""
    path = Path(folder) / f"{device}.json"
    try:
        status = path.stat()
        key = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key not in _LOADED:
            _LOADED[key] = Table(json.loads(path.read_text()), str(path))
    except OSError as error:
        raise FitError(f"{path}: can't read the fits ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FitError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    return _LOADED[key]
