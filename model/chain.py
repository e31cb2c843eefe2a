"""The chain's small-signal equations, from the 50 ohm port to the 2 pF load."""

import numpy as np

from .blocks import BOLTZMANN

R_SOURCE = 50.0
T_SOURCE = 290.0


class Chain:
    """One range of the chain, from the board's values and the blocks' parameters.

    Every response is for a port source of EMF 2 behind 50 ohm, so the available port voltage
    is 1: the output is the gain, and S11 is v_port - 1.
    """

    def __init__(self, board, loop, stages, temp_c=27.0):
        self.board = board
        self.loop = loop
        self.stages = stages
        self.temp_k = temp_c + 273.15

    # board branches
    def z_gate(self, s):
        b = self.board
        return R_SOURCE + 1 / (s * b["cdc"]) + s * b["lg"] + b["r_lg"]

    def z_source(self, s):
        return s * self.board["ls"] + self.board["r_ls"]

    def y_l1(self, s):
        return 1 / (s * self.board["l1"] + self.board["r_l1"])

    def y_l2(self, s):
        return 1 / (s * self.board["l2"] + self.board["r_l2"])

    # input loop: nodal equations at the gate and source pins
    def input_matrix(self, s):
        p = self.loop
        y_gg = p.g_gate + s * (p.c_gate + p.c_gs)
        y_gs = -s * p.c_gs
        y_sg = -p.gm1 - s * p.c_sg
        y_ss = p.gm1 + p.g_source + s * p.c_source
        return (1 / self.z_gate(s) + y_gg, y_gs, y_sg, y_ss + 1 / self.z_source(s))

    def gm_drain(self, s):
        return self.loop.gm1_drain / (1 + s * self.loop.tau_drain)

    # tanks: nodal equations at the two tank pins, stage 2 between them
    def tank_matrix(self, s):
        q = self.stages
        y_t1 = q.g_t1 + s * q.c_t1 + self.y_l1(s)
        y_t2 = q.g_t2 + s * q.c_t2 + self.y_l2(s)
        return y_t1, -s * q.c_fb, q.gm3, y_t2

    def sallen_key(self, s):
        q = self.stages
        w_sk = 2 * np.pi * q.f_sk
        w_zero = 2 * np.pi * q.f_zero
        return (q.k_sk * (1 + s / (w_zero * q.q_zero) + (s / w_zero) ** 2)
                / (1 + s / (w_sk * q.q_sk) + (s / w_sk) ** 2))

    def buffer(self, s):
        q = self.stages
        return q.k_buf / (1 + s / (2 * np.pi * q.f_buf))

    def after_tank2(self, s):
        return self.stages.h_cc * self.sallen_key(s) * self.buffer(s)

    def solve(self, frequency, emf=2.0, i_gate=0.0, i_source=0.0, i_t1=0.0, i_t2=0.0):
        """Node voltages for a port EMF and currents injected into the gate, source and tank nodes."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        a11, a12, a21, a22 = self.input_matrix(s)
        drive_g = emf / self.z_gate(s) + i_gate
        det = a11 * a22 - a12 * a21
        v_g = (drive_g * a22 - a12 * i_source) / det
        v_s = (a11 * i_source - a21 * drive_g) / det
        i_d1 = self.gm_drain(s) * (v_g - v_s) - self.loop.g_back * v_s

        b11, b12, b21, b22 = self.tank_matrix(s)
        det = b11 * b22 - b12 * b21
        rhs1 = -i_d1 + i_t1
        v_t1 = (rhs1 * b22 - b12 * i_t2) / det
        v_t2 = (b11 * i_t2 - b21 * rhs1) / det
        v_out = v_t2 * self.after_tank2(s)
        v_port = emf - R_SOURCE * (emf - v_g) / self.z_gate(s)
        return {"g": v_g, "s": v_s, "t1": v_t1, "t2": v_t2, "out": v_out, "port": v_port}

    def gain(self, frequency):
        """Output against the available port voltage."""
        return self.solve(frequency)["out"]

    def s11(self, frequency):
        return self.solve(frequency)["port"] - 1

    def port_to_output(self, frequency):
        """Output against the voltage at the port node, whatever drives it."""
        nodes = self.solve(frequency)
        return nodes["out"] / nodes["port"]

    def input_impedance(self, frequency):
        """Impedance at the port node, looking into the board and chip."""
        nodes = self.solve(frequency)
        current = (2.0 - nodes["port"]) / R_SOURCE
        return nodes["port"] / current

    def noise(self, frequency, noise):
        """Output noise densities (V^2/Hz) by source, and the noise figure in dB against 50 ohm at 290 K.

        noise: the stage-1 and later-stage densities from the block decks.
        """
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        four_kt = 4 * BOLTZMANN * self.temp_k
        b = self.board

        per_emf = np.abs(self.solve(frequency, emf=1.0)["out"]) ** 2
        per_source_current = np.abs(self.solve(frequency, emf=0.0, i_source=1.0)["out"]) ** 2
        per_t1_current = np.abs(self.solve(frequency, emf=0.0, i_t1=1.0)["out"]) ** 2
        per_t2_current = np.abs(self.solve(frequency, emf=0.0, i_t2=1.0)["out"]) ** 2

        i_stage1, v_later = noise.at(frequency)
        parts = {
            "source": 4 * BOLTZMANN * T_SOURCE * R_SOURCE * per_emf,
            "gate_inductor": four_kt * b["r_lg"] * per_emf,
            # a series voltage in the source branch is a current e / Z_s into the source node
            "source_inductor": four_kt * b["r_ls"] * per_source_current / np.abs(self.z_source(s)) ** 2,
            # stage 1's own noise is M1's channel (with M2 and the gate resistor) and tank 1's resistors
            "tank1_resistors": four_kt * self.stages.g_t1 * per_t1_current,
            "m1_channel": (i_stage1 - four_kt * self.stages.g_t1) * per_t1_current,
            "tank1_inductor": four_kt * np.real(self.y_l1(s)) * per_t1_current,
            # measured at the output with tank 1 held, which the chain's own tank 1 barely changes
            "later": v_later,
            "tank2_inductor": four_kt * np.real(self.y_l2(s)) * per_t2_current,
        }
        if np.any(parts["m1_channel"] < 0):
            raise ValueError("stage 1's noise is less than its tank resistors' alone")
        total = sum(parts.values())
        return parts, 10 * np.log10(total / parts["source"])
