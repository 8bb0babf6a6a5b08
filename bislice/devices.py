import functools


@functools.cache
def _pdk():
    from ihp import PDK, cells
    PDK.activate()
    return cells


def nmos(device):
    return _pdk().nmos(width=device.width, length=device.length, nf=device.fingers, model=device.model)


def pmos(device):
    return _pdk().pmos(width=device.width, length=device.length, nf=device.fingers, model=device.model)


def rppd(device):
    return _pdk().rppd(dx=device.width, dy=device.length)


def rhigh(device):
    return _pdk().rhigh(dx=device.width, dy=device.length)


def component(device):
    """The kit device drawn for a Mos or Resistor of a circuit description."""
    makers = {"sg13_lv_nmos": nmos, "sg13_lv_pmos": pmos, "rppd": rppd, "rhigh": rhigh}
    if device.model not in makers:
        raise ValueError(f"{device.name}: no layout for model {device.model}")
    return makers[device.model](device)


# Geometry of the ihp-gdsfactory nmos, read from the component it draws:
# diffusion columns of width 0.16 start 0.07 in from each finger boundary.
COLUMN_INSET = 0.15
COLUMN_WIDTH = 0.16
GATE_TO_COLUMN = 0.11


def column_x(device):
    """x of each source/drain column centre of a placed nmos, from its origin."""
    pitch = device.length + 2 * GATE_TO_COLUMN + COLUMN_WIDTH
    return [round(COLUMN_INSET + index * pitch, 6) for index in range(device.fingers + 1)]


def finger_x(device):
    """(left, right) of each gate finger, from the device origin."""
    columns = column_x(device)
    offset = COLUMN_WIDTH / 2 + GATE_TO_COLUMN
    return [(round(columns[i] + offset, 6), round(columns[i] + offset + device.length, 6))
            for i in range(device.fingers)]


# Geometry of the ihp-gdsfactory rppd along its body: the EXTBlock and the
# centre of each contact head lie this far past either end of the body.
RPPD_EXTENT = 0.61
RPPD_HEAD = 0.28
# Metal1 of a head, along and across the body
RPPD_HEAD_PAD = (0.30, 0.46)
