"""Output intervals from comparator edge times, frame by frame."""
import re

from putax.fit import FitError

EDGE = re.compile(r"^\s*(fa|fb)_(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_edges(text):
    """Map frame number to the rise times of FA and FB, read from `fa_N = t` lines."""
    edges = {}
    for line in text.splitlines():
        match = EDGE.match(line)
        if not match:
            continue
        name, frame, value = match.group(1).lower(), int(match.group(2)), match.group(3)
        try:
            time = float(value)
        except ValueError:
            raise FitError(f"garbled edge time {line.strip()!r}")
        edges.setdefault(frame, {})[name] = time
    return edges


def intervals(text, frames):
    """Signed output interval per frame in ns, positive when FA rose first."""
    edges = read_edges(text)
    result = []
    for frame in frames:
        pair = edges.get(frame, {})
        if "fa" not in pair or "fb" not in pair:
            raise FitError(f"frame {frame} lacks a comparator edge")
        result.append((pair["fb"] - pair["fa"]) * 1e9)
    return result
