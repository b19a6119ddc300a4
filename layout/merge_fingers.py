"""Merge a drawn cell's MOS fingers back into multi-finger devices.

Magic extracts every finger of a MOS device as a device of its own, so bias_ref's
twenty 16-finger mirror units come out as 320 PSP instances where the schematic
has twenty, and each long transient of the macro spent four times as long in
device evaluation. Fingers of one model and length between the same four nets
(drain and source either way round) become one device with their widths and
junction areas summed and ng counted, which the kit's model takes as nf. A kit
device whose terminals are all one net (a dummy) carries no current and is
dropped, as LVS drops it. Every other line, the wiring capacitances included,
is kept. Fingers that the schematic splits into parallel devices (bias_ref's
fifteen IREF units) become one device with one mismatch draw, which the kit
gives as an absolute dw and dl, so the merged device's mismatch is the larger.

Usage: merge_fingers.py EXTRACTED MERGED
"""
import re
import sys

DEVICE = re.compile(r"^(X\S+)\s+(.*?)\s+(sg13_(?:hv|lv)_[np]mos|npn13g2[lv]?|rppd|rsil|rhigh)(\s|$)", re.IGNORECASE)
MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    text = text.strip().lower()
    if text[-1] in SUFFIX:
        return float(text[:-1]) * SUFFIX[text[-1]]
    return float(text)


def merge(lines):
    devices = {}
    order = []
    kept = []
    dropped = 0
    for line in lines:
        device = DEVICE.match(line)
        if device and len(set(device.group(2).split())) == 1:
            dropped += 1
            continue
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        parameters = dict(PARAMETER.findall(rest))
        unknown = set(parameters) - {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "pre_layout"}
        if unknown or parameters.get("m", "1") != "1":
            raise SystemExit(f"merge_fingers: {name} has parameters that cannot be merged: {line.strip()}")
        if source < drain:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters.get("ad", "0"), parameters.get("as", "0")
            parameters["ps"], parameters["pd"] = parameters.get("pd", "0"), parameters.get("ps", "0")
        key = (model.lower(), drain, gate, source, body, parameters["l"], parameters.get("pre_layout", "1"))
        if key not in devices:
            devices[key] = {"name": name, "w": 0.0, "ng": 0, "as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
            order.append(key)
        device = devices[key]
        device["w"] += number(parameters["w"])
        device["ng"] += int(parameters.get("ng", "1"))
        for area in ("as", "ad", "ps", "pd"):
            device[area] += number(parameters.get(area, "0"))
    merged = []
    for key in order:
        model, drain, gate, source, body, length, pre_layout = key
        device = devices[key]
        merged.append(
            f"{device['name']} {drain} {gate} {source} {body} {model} w={device['w']:.6g} l={length} ng={device['ng']}"
            f" as={device['as']:.6g} ad={device['ad']:.6g} ps={device['ps']:.6g} pd={device['pd']:.6g}"
            f" pre_layout={pre_layout}\n"
        )
    return kept, merged, dropped


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    source, target = arguments
    with open(source) as handle:
        lines = handle.readlines()
    if not lines or not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit(f"merge_fingers: {source} holds no subcircuit")
    kept, merged, dropped = merge(lines)
    fingers = sum(1 for line in lines if MOS.match(line))
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    with open(target, "w") as handle:
        handle.write(kept[0])
        handle.write(f"* MOS fingers merged by layout/merge_fingers.py: {fingers} extracted, {len(merged)} kept; {dropped} shorted dummies dropped\n")
        handle.writelines(kept[1:end])
        handle.writelines(merged)
        handle.writelines(kept[end:])
    print(f"{target}: {fingers} MOS fingers into {len(merged)} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
