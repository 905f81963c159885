import sys
from collections import defaultdict

import numpy as np

# PATHS
# (label, starting node, model, terminal indices), with {} for the side; a cascode node starts
# at its neutralising capacitor's bottom plate
PATHS = [("OUT{} to the cascode drains", "OUT{}", "sg13_hv_nmos", (0, 2)),
         ("VCAS{} to the cascode gates", "VCAS{}", "sg13_hv_nmos", (1,)),
         ("IN{} to the common-source gates", "IN{}", "sg13_lv_nmos", (1,)),
         ("IN{} to the compensation gates", "IN{}", "sg13_lv_pmos", (1,)),
         ("IN{} to the capacitor top plate", "IN{}", "cap_cmim", (0,)),
         ("cascode node {} from the capacitor", "plate", "sg13_lv_nmos sg13_hv_nmos", (0, 2))]


def net(node):
    return node.split("__")[0].upper()


resistors, devices = defaultdict(list), []
for fields in (line.split() for line in open(sys.argv[1])):
    if fields and fields[0][0] == "R":
        resistors[net(fields[1])].append((fields[1], fields[2], float(fields[3])))
    elif fields and fields[0][0] == "X":
        nodes = [f for f in fields[1:] if "=" not in f]
        devices.append((nodes[-1], nodes[:-1]))


def resistance(source, targets):
    """Resistance from source to each target node over the source's net, the rest open."""
    edges = resistors[net(source)]
    nodes = sorted({a for a, b, r in edges} | {b for a, b, r in edges} | set(targets) - {source})
    index = {node: k for k, node in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        for x, y in ((a, b), (b, a)):
            if x != source:
                conductance[index[x], index[x]] += 1 / r
                if y != source:
                    conductance[index[x], index[y]] -= 1 / r
    # a leak of 1 pS a node keeps islands that the extraction left unjoined from being singular
    inverse = np.linalg.inv(conductance + 1e-12 * np.eye(len(nodes)))
    return [0.0 if t == source else inverse[index[t], index[t]] for t in targets]


print(f"{'path':<40} {'P mean':>8} {'N mean':>8} {'P worst':>8} {'N worst':>8}  ohm, N against P")
for text, start, models, pins in PATHS:
    row = []
    for side in "PN":
        own = {"IN" + side, "OUT" + side, "CAS" + side}
        # main devices of this side only: the replica shares VCASP, and dummies share nothing
        mine = [nodes for model, nodes in devices if model in models.split() and own & {net(n) for n in nodes}]
        target_net = start.format(side) if start != "plate" else "CAS" + side
        if start == "plate":
            start_node = [n[1] for m, n in devices if m == "cap_cmim" and net(n[1]) == target_net][0]
        else:
            start_node = target_net
        targets = sorted({nodes[p] for nodes in mine for p in pins if net(nodes[p]) == target_net})
        values = resistance(start_node, targets)
        row.append((np.mean(values), max(values)))
    (pm, pw), (nm, nw) = row
    print(f"{text.format('P/N'):<40} {pm:8.3f} {nm:8.3f} {pw:8.3f} {nw:8.3f}  {100 * (nm / pm - 1):+.1f} %")
