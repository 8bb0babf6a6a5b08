import functools


@functools.cache
def _pdk():
    from ihp import PDK, cells
    PDK.activate()
    return cells


def nmos(device):
    return _pdk().nmos(width=device.width, length=device.length, nf=device.fingers, model=device.model)


def rppd(device):
    return _pdk().rppd(dx=device.width, dy=device.length)


# Geometry of the ihp-gdsfactory nmos, read from the component it draws:
# diffusion columns of width 0.16 start 0.07 in from each finger boundary.
COLUMN_INSET = 0.15
GATE_TO_COLUMN = 0.11


def column_x(device):
    """x of each source/drain column centre of a placed nmos, from its origin."""
    pitch = device.length + 2 * GATE_TO_COLUMN + 0.16
    return [round(COLUMN_INSET + index * pitch, 6) for index in range(device.fingers + 1)]


def finger_x(device):
    """(left, right) of each gate finger, from the device origin."""
    columns = column_x(device)
    return [(round(columns[i] + 0.08 + 0.11, 6), round(columns[i] + 0.08 + 0.11 + device.length, 6))
            for i in range(device.fingers)]
