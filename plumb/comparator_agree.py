# Comparator offset against its prediction

import math
import re
from pathlib import Path

import numpy as np

from .agree import BAND, CONFIDENCE, AgreeError, interval
from .comparator import read_comparator
from .posts import PostError, read_values
from .records import RecordError, need

SAMPLE = re.compile(r"(?P<corner>[A-Za-z0-9_]+)_sample_(?P<sample>[0-9]+)")


def read_offsets(folder, corner, samples):
    """offset_lsb of every sample folder of one corner, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise AgreeError(f"there is no folder {folder}; the offset bench of the signoff run writes it")
    found = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE.fullmatch(path.name)
        if match and match["corner"] == corner and path.is_dir():
            found[int(match["sample"])] = path
    if sorted(found) != list(range(1, samples + 1)):
        raise AgreeError(f"{folder} holds {len(found)} samples at {corner}, numbered "
                         f"{sorted(found)[:3]}..., where 1 to {samples} were expected")
    offsets = []
    for sample in sorted(found):
        try:
            values = read_values(found[sample] / "post.log", ["offset_lsb"])
        except PostError as error:
            raise AgreeError(str(error)) from None
        offsets.append(values["offset_lsb"][0])
    return np.array(offsets)


def predicted_sigma(record, path, corner):
    """The sizer's offset sigma in LSB of a corner's VREF; its latch terms were measured at the sizing corner."""
    table, inputs = record.get("offset"), record.get("inputs")
    if not isinstance(table, dict) or not isinstance(inputs, dict):
        raise AgreeError(f"{path} has no [offset] and [inputs] tables")
    try:
        sigma = need(table, "sigma_mv", float, f"{path} [offset]")
        corners, supplies = inputs.get("corners"), inputs.get("vdd_v")
    except RecordError as error:
        raise AgreeError(str(error)) from None
    if not isinstance(corners, list) or not isinstance(supplies, list) or len(corners) != len(supplies):
        raise AgreeError(f"{path} [inputs] does not give a supply for each corner")
    if corner not in corners:
        raise AgreeError(f"{path} has no corner {corner}")
    vref = supplies[corners.index(corner)]
    if not isinstance(vref, (int, float)) or vref <= 0 or sigma <= 0:
        raise AgreeError(f"{path}: sigma {sigma} mV at VREF {vref} V cannot be predicted")
    return sigma / (vref * 1000 / 1024)


def agree(folder, record_path, corner="tt", samples=40):
    """Print the predicted and measured offset sigma; True when their ratio lies in the band."""
    try:
        record = read_comparator(record_path)
    except RecordError as error:
        raise AgreeError(str(error)) from None
    if samples < 2:
        raise AgreeError(f"a sample sigma takes two samples or more, not {samples}")
    predicted = predicted_sigma(record, record_path, corner)
    offsets = read_offsets(folder, corner, samples)
    measured = float(offsets.std(ddof=1))
    low, high = interval(measured, samples)
    ratio = measured / predicted
    percent = round(CONFIDENCE * 100)
    print(f"{samples} samples at {corner}: mean offset {offsets.mean():+.4f} LSB, "
          f"least {offsets.min():+.4f}, greatest {offsets.max():+.4f}")
    print(f"sigma predicted {predicted:.4f} LSB, measured {measured:.4f} LSB "
          f"({percent}% interval {low:.4f} to {high:.4f}), ratio {ratio:.3f}")
    within = 1 / BAND <= ratio <= BAND
    band = f"{1 / BAND:.3f} to {BAND:g}"
    print(f"the ratio lies {'within' if within else 'outside'} {band}")
    return within and math.isfinite(ratio)
