"""The Roamac column as its equations: the settled column voltage and its error sources."""
import math
from dataclasses import dataclass

import numpy as np

K_BOLTZMANN = 1.380649e-23     # J/K
KELVIN = 273.15

# cap_cmim matching: sigma(dC/C) = 1 % / sqrt(area in um^2) for one capacitor. IHP SG13G2
# ngspice models, capacitor library with mismatch, subcircuit cap_cmim: cap_carea_mm =
# agauss(1, 0.01), scaled by 1/sqrt(l*w in um^2).
CMIM_SIGMA_UM = 0.01


@dataclass
class Column:
    vcm: float          # V
    vref: float         # V
    cu: float           # F, one row's unit (2 Cm), as measured
    ctot: float         # F, everything on col, as measured (comparator included)
    injection: float    # V, col step when colsw opens
    trim_step: float    # V, comparator trim step at this corner
    offset_sigma: float  # V, comparator raw offset spread (1 sigma)
    noise: float        # V rms, comparator input-referred noise per decision (estimate)
    temp_c: float       # deg C
    cm_area_um2: float = 1.44

    def lsb(self) -> float:
        return self.cu * self.vref / self.ctot

    def col(self, count):
        # the half-LSB cap is one Cm, half of Cu: fixed here, never measured
        return self.vcm + (np.asarray(count) + 0.5) * self.lsb() + self.injection

    def ktc_sigma(self) -> float:
        return math.sqrt(K_BOLTZMANN * (self.temp_c + KELVIN) / self.ctot)

    def cap_sigma_rel(self, n_cm) -> float:
        # n_cm separate units, each drawn alike: the relative spread falls as 1/sqrt(n)
        return CMIM_SIGMA_UM / math.sqrt(n_cm * self.cm_area_um2)

    # ---- residual offset after the start-up search
    # The search ends at the largest code whose offset is still positive, so the residual
    # lies between 0 and one trim step, uniformly.
    def residual_mean(self) -> float:
        return self.trim_step / 2

    def residual_sigma(self) -> float:
        return self.trim_step / math.sqrt(12)

    def search_outside(self, trim_range) -> float:
        """Share of columns whose raw offset lies beyond +-trim_range (cal_fail)."""
        return math.erfc(trim_range / (self.offset_sigma * math.sqrt(2)))

    def decision_sigma(self) -> float:
        """Random error of one decision: kT/C of the opening and the comparator's noise."""
        return math.hypot(self.ktc_sigma(), self.noise)
