"""Half-circuit loop with the node capacitances and switch resistances of the drawn circuit.

The ideal loop (model.loop) puts the input, the DAC and C1 on one node and the OTA on C1 itself. Here, one side of
the differential circuit, relative to mid-supply, carries the nodes between them, each a state of one linear
network per window:

    IF1      Cn1 dn/dt  = (u/2 - n)/Rin + sum_j (f_j - n)/Rf1 + (c1_i - n)/Rsw1
    far end  Cf1 df_j/dt = (n - f_j)/Rf1 + [j = i] (dac_j - f_j)/Rst1      (floating while its driver is off)
    C1       2C1 dc1_i/dt = (n - c1_i)/Rsw1 + (s - c1_i)/Rk
    sense    Cs ds/dt   = (c1_i - s)/Rk                                    (the OTA's input, through the Kelvin switch)
    IF2      Cn2 dm/dt  = (A1 s - m)/Ro + sum_j (g_j - m)/Rf2 + (c2_i - m)/Rsw2
    far end  Cf2 dg_j/dt = (m - g_j)/Rf2 + [j = i] (dac_j - g_j)/Rst2
    C2       2C2 dc2_i/dt = (m - c2_i)/Rsw2

with u the differential input, dac_j = -VDD/2 d_j, and i the path whose window it is. One matrix exponential
covers each window. It is a diagnosis model: it has no switch charge, no non-overlap, no enable timing and no
OTA bandwidth, and its switch resistances are linear.

`python3 -m model.nodes` prints the tone gain error against the ideal signal transfer at each corner, with the
sense node and without it.
"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm

from model.ideal import RECORD_FRAMES, SETTLE_FRAMES, TONE_HZ, signal_transfer_db
from model.loop import CLOCK_HZ, PATHS, Loop
from model.measure import tone_gain_db

NONE_F = 1e-19      # a capacitance that is not there
NONE_OHM = 1e-3     # a resistance that is not there

# state indices
N, F, C1, SENSE, M, G, C2, UC, US, D = 0, 1, 5, 9, 10, 11, 15, 19, 20, 21
STATES = D + PATHS


@dataclass(frozen=True)
class Nodes:
    vdd: float = 1.2
    rin: float = 4e3
    rf1: float = 4e3        # the resistor alone
    rst1: float = NONE_OHM  # driver stack
    cf1: float = NONE_F     # far end of Rf1
    cn1: float = NONE_F     # IF1 without the far ends
    rsw1: float = NONE_OHM  # path switch
    c1: float = 13e-12      # floating C1 with its plates, differential
    rk: float = NONE_OHM    # Kelvin switch
    cs: float = NONE_F      # sense node
    a1: float = 32.0
    ro: float = 8e3
    rf2: float = 8e3
    rst2: float = NONE_OHM
    cf2: float = NONE_F
    cn2: float = NONE_F
    rsw2: float = NONE_OHM
    c2: float = 6.7e-12

    def window(self, i, omega, tau=1 / CLOCK_HZ):
        a = np.zeros((STATES, STATES))

        def link(x, y, conductance, cx, cy=None):
            # a conductance between states x and y; y with no capacitance is a source
            a[x, x] -= conductance / cx
            a[x, y] += conductance / cx
            if cy is not None:
                a[y, y] -= conductance / cy
                a[y, x] += conductance / cy

        link(N, UC, 1 / self.rin, self.cn1)
        for j in range(PATHS):
            link(N, F + j, 1 / self.rf1, self.cn1, self.cf1)
            link(M, G + j, 1 / self.rf2, self.cn2, self.cf2)
        link(F + i, D + i, 1 / self.rst1, self.cf1)
        link(G + i, D + i, 1 / self.rst2, self.cf2)
        link(N, C1 + i, 1 / self.rsw1, self.cn1, 2 * self.c1)
        link(SENSE, C1 + i, 1 / self.rk, self.cs, 2 * self.c1)
        link(M, C2 + i, 1 / self.rsw2, self.cn2, 2 * self.c2)
        # OTA: a Thevenin source A1 s behind Ro
        a[M, M] -= 1 / (self.ro * self.cn2)
        a[M, SENSE] += self.a1 / (self.ro * self.cn2)
        # input oscillator, half the differential input a side
        a[UC, US] = -omega
        a[US, UC] = omega
        return expm(a * tau)


def tone_gain(nodes, dbfs=-6.0, frames=SETTLE_FRAMES + RECORD_FRAMES):
    """Tone gain in dB of the modulator bench's stimulus and record, as model.ideal measures it."""
    steps = [nodes.window(i, 2 * np.pi * TONE_HZ) for i in range(PATHS)]
    x = np.zeros(STATES)
    x[UC] = nodes.vdd * 10 ** (dbfs / 20) / 2
    decision = np.ones(PATHS)
    out = np.empty((frames, PATHS))
    for k in range(frames):
        for i in range(PATHS):
            x[D:D + PATHS] = -nodes.vdd / 2 * decision
            x = steps[i] @ x
        decision = np.where(x[C2:C2 + PATHS] >= 0, 1.0, -1.0)
        out[k] = decision
    stream = out.reshape(-1)[PATHS * SETTLE_FRAMES:]
    return tone_gain_db(stream, TONE_HZ, CLOCK_HZ, 10 ** (dbfs / 20))


# Per corner, from hand runs of the characterization deck (`signoff sim` of bench paths on the circuit of commit
# 6ae3aae, extracted input resonator and OTA) and the switch_ron fixture at the same commit:
# rin and rf1 from rppd at the corner; rst1 from the deck's static DAC1 current less rf1; cf1 from the spilled
# charge over its 0.6 V (0.54 V at 1.08 V) step; cn1 the deck's 690 fF on IF1 less the four far ends as they look
# through Rf1 at 150 MHz; rsw1 the fixture's Ron at mid-supply and rk four times it (4 um against 16 um); c1, cs,
# a1 and ro as the deck prints them. The IF2 split (rst2, cf2, cn2) is estimated, not measured.
CORNERS = {
    "tt": Nodes(vdd=1.2, rin=3994, rf1=3725, rst1=137, cf1=115e-15, cn1=290e-15, rsw1=332, c1=13.10e-12,
                rk=1330, cs=214e-15, a1=32.3, ro=7266, rf2=7700, rst2=175, cf2=20e-15, cn2=63e-15, rsw2=664,
                c2=6.75e-12),
    "ss_cold": Nodes(vdd=1.08, rin=4351, rf1=4058, rst1=142, cf1=115e-15, cn1=290e-15, rsw1=666, c1=14.40e-12,
                     rk=2660, cs=215e-15, a1=35.9, ro=7457, rf2=8400, rst2=200, cf2=20e-15, cn2=70e-15, rsw2=1395,
                     c2=7.4e-12),
    "ff_hot": Nodes(vdd=1.32, rin=3635, rf1=3391, rst1=129, cf1=115e-15, cn1=290e-15, rsw1=259, c1=11.81e-12,
                    rk=1037, cs=212e-15, a1=28.7, ro=7037, rf2=7000, rst2=160, cf2=20e-15, cn2=60e-15, rsw2=513,
                    c2=6.05e-12),
    "ss_hot_low": Nodes(vdd=1.08, rin=4440, rf1=4142, rst1=185, cf1=115e-15, cn1=290e-15, rsw1=647,
                        c1=14.40e-12, rk=2590, cs=207e-15, a1=30.1, ro=7330, rf2=8560, rst2=240, cf2=20e-15,
                        cn2=70e-15, rsw2=1294, c2=7.4e-12),
}

# tone gain error of the modulator bench on transistors: CI run of 97e57ef, and run cross_ss_hot_low
TRANSISTORS_DB = {"tt": 0.63, "ss_cold": 1.25, "ff_hot": 0.17, "ss_hot_low": 2.14}


def main():
    print("| Corner | With the sense node | Without it | Transistors |")
    print("|---|---|---|---|")
    for name, nodes in CORNERS.items():
        ideal = signal_transfer_db(Loop(vdd=nodes.vdd))
        with_sense = tone_gain(nodes) - ideal
        without = tone_gain(replace(nodes, rk=NONE_OHM, cs=NONE_F)) - ideal
        print(f"| {name} | {with_sense:+.2f} dB | {without:+.2f} dB | {TRANSISTORS_DB[name]:+.2f} dB |")


if __name__ == "__main__":
    main()
