# Merge extracted MOS fingers
import re
import sys

MOS = ("sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise SystemExit("merge_fingers: cannot read the value %r" % text)
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def main(source, target):
    with open(source) as handle:
        text = handle.read().replace("\n+", " ")
    lines = text.split("\n")

    # group fingers by model, length, gate, bulk and the pair of source and drain nets
    groups = {}
    kept = []
    dropped = 0
    fingers = 0
    for line in lines:
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].lower() == "npn13g2" \
                and len(set(words[1:5])) == 1:
            # a dummy bipolar with every terminal on one net
            dropped += 1
            continue
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
            kept.append(line)
            continue
        fingers += 1
        drain, gate, source_net, bulk, model = words[1:6]
        params = dict(word.split("=", 1) for word in words[6:])
        # drop dummies with every terminal on one net
        if drain == gate == source_net == bulk:
            dropped += 1
            continue
        key = (model, params["l"], gate, bulk, tuple(sorted((drain, source_net))))
        if key not in groups:
            groups[key] = {"name": words[0], "orientations": {}, "sums": dict.fromkeys(SUMMED, 0.0),
                           "count": 0, "rest": {k: v for k, v in params.items() if k not in SUMMED + ("ng",)}}
            kept.append(key)
        group = groups[key]
        if drain != key[4][0]:
            # a finger drawn the other way round: its drain is the group's source
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        group["orientations"][drain] = group["orientations"].get(drain, 0) + 1
        for name in SUMMED:
            group["sums"][name] += value(params.get(name, "0"))
        group["count"] += int(params.get("ng", "1"))

    if not groups:
        raise SystemExit("merge_fingers: no MOS finger found in %s" % source)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        model, length, gate, bulk, (first, second) = item
        sums = group["sums"]
        # keep the side most fingers call the drain as the drain
        drain = max(group["orientations"], key=group["orientations"].get)
        if drain == first:
            source_net = second
            ad, as_, pd, ps = sums["ad"], sums["as"], sums["pd"], sums["ps"]
        else:
            source_net = first
            ad, as_, pd, ps = sums["as"], sums["ad"], sums["ps"], sums["pd"]
        rest = " ".join("%s=%s" % kv for kv in group["rest"].items() if kv[0] != "l")
        out.append("%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" % (
            group["name"], drain, gate, source_net, bulk, model, sums["w"] * 1e6, length, group["count"],
            ad * 1e12, as_ * 1e12, pd * 1e6, ps * 1e6, rest))

    with open(target, "w") as handle:
        handle.write("\n".join(out).rstrip("\n") + "\n")
    print("merge_fingers: %d fingers into %d devices, %d shorted dummies dropped, written to %s"
          % (fingers, len(groups), dropped, target))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
