"""Mirror coupling and input pairs."""
from dataclasses import dataclass

LEVELS = ("0v", "vdd")
# A capacitor to the global node couples to this net, which is its own image.
GROUND = "0"


class CouplingError(ValueError):
    """A mirror map, netlist or measurement that the figures cannot use."""


# mirror map

def mirror_map(mirror):
    """The cell file's MIRROR in lower case, checked to be an involution over its own nets."""
    if mirror is None:
        raise CouplingError("the cell file declares no MIRROR")
    if not isinstance(mirror, dict) or not mirror:
        raise CouplingError(f"MIRROR must be a dict from net to net, not {mirror!r}")

    # check one image per net
    spelled = {}
    for net, image in mirror.items():
        if not isinstance(net, str) or not isinstance(image, str):
            raise CouplingError(f"MIRROR entry {net!r}: {image!r} is not a pair of net names")
        key = net.lower()
        if key in spelled:
            raise CouplingError(f"net {net} has two images in MIRROR (keys {spelled[key]} and {net})")
        spelled[key] = net
    images = {net.lower(): image.lower() for net, image in mirror.items()}
    for net, image in mirror.items():
        if image.lower() not in images:
            raise CouplingError(f"image {image} of net {net} is not a net of MIRROR")

    # check that every image maps back
    for net, image in mirror.items():
        back = images[image.lower()]
        if back != net.lower():
            raise CouplingError(f"net {net} maps to {image}, which maps to {spelled[back]}, not back to {net}")
    return images


# coupling against the mirrored pair

@dataclass
class Mirrored:
    value: float      # F, the largest difference
    heavier: tuple    # (net, net) of the pair with the larger coupling
    lighter: tuple    # its mirrored pair
    heavier_f: float
    lighter_f: float


def couplings(subckt):
    """Summed capacitance between each unordered pair of distinct nets."""
    out = {}
    for element in subckt.passive:
        if element.kind != "C" or element.a == element.b:
            continue
        if not element.value > 0:
            raise CouplingError(f"capacitor {element.name} is {element.value:.4g} F, not positive")
        pair = frozenset((element.a, element.b))
        out[pair] = out.get(pair, 0.0) + element.value
    if not out:
        raise CouplingError(f"subckt {subckt.name} holds no capacitor between two nets")
    return out


def _named(pair):
    return tuple(sorted(pair))


def mirror_coupling(subckt, images):
    """The largest difference between the coupling of a pair of nets and that of its mirrored pair."""
    images = dict(images)
    images.setdefault(GROUND, GROUND)
    nets = subckt.nets()

    # check every net on both sides
    unmapped = sorted(net for net in nets if net not in images)
    if unmapped:
        raise CouplingError(f"net {', '.join(unmapped)} of the extracted netlist is not in MIRROR")
    lost = sorted(net for net in images if net not in nets and net != GROUND)
    if lost:
        raise CouplingError(f"net {', '.join(lost)} of MIRROR is missing from the extracted netlist")

    # compare each pair with its image, in name order so that ties settle the same way
    found = couplings(subckt)
    worst = None
    for pair in sorted(found, key=_named):
        image = frozenset(images[net] for net in pair)
        own, other = found[pair], found.get(image, 0.0)
        difference = abs(own - other)
        if worst is None or difference > worst.value:
            heavier, lighter = (pair, image) if own >= other else (image, pair)
            worst = Mirrored(difference, _named(heavier), _named(lighter), max(own, other), min(own, other))
    return worst


def mirror_lines(worst):
    return [f"coupling_mirror_ff = {worst.value * 1e15:.5f}",
            f"  coupling_mirror: {'-'.join(worst.heavier)} {worst.heavier_f * 1e15:.5f} fF "
            f"against {'-'.join(worst.lighter)} {worst.lighter_f * 1e15:.5f} fF"]


# input pairs

@dataclass
class PairDifference:
    value: float      # F
    pair: tuple       # (true rail, complement)
    level: str
    true_f: float
    complement_f: float


def input_pairs(inputs):
    """Each input rail with its _N twin, in port order."""
    names = {net.lower(): net for net in inputs}
    pairs = []
    for net in inputs:
        if net.upper().endswith("_N"):
            if net.lower()[:-2] not in names:
                raise CouplingError(f"input {net} has no true rail {net[:-2]}")
            continue
        twin = names.get(f"{net.lower()}_n")
        if twin is None:
            raise CouplingError(f"input {net} has no complement {net}_N")
        pairs.append((net, twin))
    if not pairs:
        raise CouplingError("the cell has no input pair")
    return pairs


def pair_caps(pair, level, caps, what=""):
    """C of each net of a pair at one level; a missing or non-positive C fails."""
    values = []
    for net in pair:
        c = caps.get((net.lower(), level))
        if c is None:
            raise CouplingError(f"no C of {what}{net} at {level}")
        if not c > 0:
            raise CouplingError(f"C of {what}{net} at {level} is {c * 1e15:.4g} fF, not positive")
        values.append(c)
    return values


def input_pair_difference(pairs, caps):
    """The largest |C(true) - C(complement)| over the input pairs and both levels."""
    worst = None
    for pair in pairs:
        for level in LEVELS:
            values = pair_caps(pair, level, caps, "input ")
            difference = abs(values[0] - values[1])
            if worst is None or difference > worst.value:
                worst = PairDifference(difference, tuple(pair), level, *values)
    if worst is None:
        raise CouplingError("no input pair to compare")
    return worst


def input_pair_lines(pairs, caps):
    worst = input_pair_difference(pairs, caps)
    true_rail, complement = worst.pair
    lines = [f"input_pair_diff_ff = {worst.value * 1e15:.5f}",
             f"  input_pair_diff: {true_rail}/{complement} at {worst.level}, "
             f"{true_rail} {worst.true_f * 1e15:.5f} fF against {complement} {worst.complement_f * 1e15:.5f} fF"]
    for pair in pairs:
        for net in pair:
            for level in LEVELS:
                lines.append(f"c_{net.lower()}_{level}_ff = {caps[(net.lower(), level)] * 1e15:.5f}")
    return lines
