import dataclasses


@dataclasses.dataclass(frozen=True)
class Device:
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_w_um(self):
        return self.w_um / self.fingers


@dataclasses.dataclass(frozen=True)
class Cells:
    unit_current_ua: float
    source: Device
    cascode: Device
    switch: Device
    switch_current_ua: float
    v_out: float
    vc_below_vdd: float


# kit limits of sg13_hv_pmos and the drawing grid
PMOS_L_MIN_UM = 0.4
FINGER_W_MIN_UM = 0.3
GRID_UM = 0.005
