# =============================================================================
# waveform.py  ngspice raw file reader
# =============================================================================
"""Transient traces from ngspice raw files, read with spicelib."""

from pathlib import Path

import numpy as np

from spicelib import RawRead


class WaveformError(RuntimeError):
    """A raw file that is missing, unreadable or not a usable transient."""


def read(path, names):
    """Return (time, {name: trace}) for the named traces of a transient raw file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such raw file")

    # The header is read first and the traces then in one pass, because a lazy
    # read goes through the whole file again for every trace.
    try:
        raw = RawRead(str(path), traces_to_read=None, dialect="ngspice", verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        wanted = [available[name.lower()] for name in names if name.lower() in available]
        raw = RawRead(str(path), traces_to_read=wanted, dialect="ngspice", verbose=False)
        time = np.asarray(raw.get_trace("time").get_wave(), dtype=float)
    except WaveformError:
        raise
    except Exception as error:
        raise WaveformError(f"{path}: unreadable raw file ({error})") from error

    traces = {}
    for name in names:
        key = name.lower()
        if key not in available:
            raise WaveformError(f"{path}: no trace {name}")
        traces[name] = np.asarray(raw.get_trace(available[key]).get_wave(), dtype=float)

    # sanity of the time axis
    time = np.abs(time)
    if time.size < 16:
        raise WaveformError(f"{path}: only {time.size} points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time axis is not monotonic")
    for name, trace in traces.items():
        if trace.size != time.size or not np.all(np.isfinite(trace)):
            raise WaveformError(f"{path}: trace {name} is garbled")

    return time, traces
