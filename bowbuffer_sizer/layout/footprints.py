from functools import lru_cache

from .placement import Box, Footprint, Sources

# The SG13_dev PCells' geometry in nm, from the kit's design rules as its PCell code reads them
# (sg13g2_tech.json): Cnt_a, Cnt_b, Cnt_c, Cnt_f, Gat_c, Gat_d, M1_c1, NW_c, Sal_c, Rppd_b, Sal_e, Cnt_d and Mim_c.
CONTACT = 160
CONTACT_SPACE = 180
CONTACT_IN_ACTIV = 70
GATE_TO_CONTACT = 110
NARROW_GATE_TO_CONTACT = 140
GATE_PAST_ACTIV = 180
METAL_END = 50
NWELL_OVER_ACTIV = 310
KIT_GRID = 5
SALICIDE_BLOCK_OVER = 200
RESISTOR_END = 610
MIM_BOTTOM_OVER = 600

# Below this finger width the contacts' Activ is wider than the channel
CONTACT_ACTIV = 2 * CONTACT_IN_ACTIV + CONTACT


def nm(value_um):
    return round(value_um * 1000)


def grid_floor(value):
    return value // KIT_GRID * KIT_GRID


@lru_cache(maxsize=None)
def mos(model, w, l, fingers):
    """sg13_lv_pmos or sg13_lv_nmos of total width w and length l in um, in fingers.

    A narrow finger is centred on its contacts' Activ, which stays CONTACT_ACTIV tall, and the NWell of a
    PMOS grows by the same offset on both sides."""
    finger, length = grid_floor(nm(w) // fingers), nm(l)
    narrow = finger < CONTACT_ACTIV
    gap = NARROW_GATE_TO_CONTACT if narrow else GATE_TO_CONTACT
    offset = grid_floor((CONTACT_ACTIV - finger) // 2) if narrow else 0
    pitch = CONTACT + 2 * gap + length

    # Contacts per strip and the Metal1 over them, which covers the Activ at least
    inner = finger - 2 * CONTACT_IN_ACTIV
    pmos = model == "sg13_lv_pmos"
    count = max(1, (inner + CONTACT_SPACE - (2 * METAL_END if pmos else 0)) // (CONTACT + CONTACT_SPACE))
    centring = grid_floor((inner - count * CONTACT - (count - 1) * CONTACT_SPACE) // 2)
    first = CONTACT_IN_ACTIV + offset + centring
    metal_bottom = min(first - METAL_END, offset)
    metal_top = max(first + CONTACT + (count - 1) * (CONTACT + CONTACT_SPACE) + METAL_END, finger + offset)

    strips = [Box(CONTACT_IN_ACTIV + index * pitch, metal_bottom, CONTACT_IN_ACTIV + CONTACT + index * pitch, metal_top)
              for index in range(fingers + 1)]
    gates = [Box(CONTACT_IN_ACTIV + CONTACT + gap + index * pitch, offset - GATE_PAST_ACTIV,
                 CONTACT_IN_ACTIV + CONTACT + gap + index * pitch + length, finger + offset + GATE_PAST_ACTIV)
             for index in range(fingers)]
    body = Box(0, offset - GATE_PAST_ACTIV, strips[-1].right + CONTACT_IN_ACTIV, finger + offset + GATE_PAST_ACTIV)
    outline = body
    if pmos:
        outline = Box(-NWELL_OVER_ACTIV, -NWELL_OVER_ACTIV, body.right + NWELL_OVER_ACTIV, finger + 2 * offset + NWELL_OVER_ACTIV)
    return Footprint(gates, strips, body, body.top, outline)


def resistor(w, l):
    """rppd without bends: the salicide block over the body, with the contact heads beyond its ends."""
    return Box(-SALICIDE_BLOCK_OVER, -RESISTOR_END, nm(w) + SALICIDE_BLOCK_OVER, nm(l) + RESISTOR_END)


def capacitor(w, l):
    """cmim: the Metal5 bottom plate around the MIM."""
    return Box(-MIM_BOTTOM_OVER, -MIM_BOTTOM_OVER, nm(w) + MIM_BOTTOM_OVER, nm(l) + MIM_BOTTOM_OVER)


CLOSED_FORMS = Sources(mos, resistor, capacitor)
