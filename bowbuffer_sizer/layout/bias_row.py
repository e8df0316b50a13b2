from fractions import Fraction
from itertools import combinations


def finger_order(reference, outputs):
    """Device names of a current mirror's fingers, left to right along one row.

    reference and each output are (name, fingers). The reference takes the middle slots. The outputs but
    the last take the slots that bring every output's centroid nearest the reference's, then those that keep
    the row most nearly mirror-symmetric, then those nearest the middle; the last output fills the rest.
    Every placement is tried, which stays under a thousand for a tail of three fingers beside 16."""
    name, fingers = reference
    total = fingers + sum(count for _, count in outputs)
    middle = sorted(range(total), key=lambda slot: (abs(2 * slot - total + 1), slot))[:fingers]
    free = [slot for slot in range(total) if slot not in middle]
    orders = (order_of(total, {**{slot: name for slot in middle}, **rest}) for rest in assignments(free, outputs))
    return min(orders, key=lambda order: ranking(order, name, outputs[-1][0]))


def assignments(free, outputs):
    name, fingers = outputs[0]
    if len(outputs) == 1:
        yield {slot: name for slot in free}
        return
    for chosen in combinations(free, fingers):
        rest = [slot for slot in free if slot not in chosen]
        for others in assignments(rest, outputs[1:]):
            yield {**{slot: name for slot in chosen}, **others}


def order_of(total, names):
    return tuple(names[slot] for slot in range(total))


def places(order):
    """Each device's slots, in half-slots from the middle of the row."""
    found = {}
    for slot, name in enumerate(order):
        found.setdefault(name, []).append(2 * slot - len(order) + 1)
    return found


def centroid(slots):
    return Fraction(sum(slots), len(slots))


def centroid_offset(order, reference):
    """The largest distance, in half-slots, between the reference's centroid and an output's."""
    found = places(order)
    centre = centroid(found[reference])
    return max(abs(centroid(slots) - centre) for slots in found.values())


def ranking(order, reference, filler):
    found = places(order)
    centre = centroid(found[reference])
    asymmetry = sum(name != mirrored for name, mirrored in zip(order, reversed(order)))
    spread = sum(abs(slot - centre) for name, slots in found.items() if name not in (reference, filler) for slot in slots)
    return centroid_offset(order, reference), asymmetry, spread
