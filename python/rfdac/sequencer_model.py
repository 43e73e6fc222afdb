"""Cycle model of the test sequencer, for checking its gate netlist."""

MODE_DATA, MODE_ZERO, MODE_TONE, MODE_HALF = 0, 1, 2, 3


def code_of(up, dn):
    return int(up) - int(dn)


class Sequencer:
    def __init__(self):
        self.reset()

    def reset(self):
        self.reset_sync = [0, 0]
        self.clear()

    def clear(self):
        self.mode_meta = MODE_ZERO
        self.mode_sync = MODE_ZERO
        self.ring = 1
        self.up = 0
        self.dn = 0

    def clock(self, rst_n, mode, data_up, data_dn):
        """One rising edge of clk_fs with the inputs it samples."""
        if not rst_n:
            self.reset()
            return self.up, self.dn
        reset_n = self.reset_sync[1]
        self.reset_sync = [1, self.reset_sync[0]]
        if not reset_n:
            self.clear()
            return self.up, self.dn

        if self.mode_sync == MODE_DATA:
            up, dn = data_up and not data_dn, data_dn and not data_up
        elif self.mode_sync == MODE_TONE:
            up, dn = bool(self.ring & 0x11), bool(self.ring & 0x44)
        elif self.mode_sync == MODE_HALF:
            up, dn = bool(self.ring & 0x01), bool(self.ring & 0x04)
        else:
            up, dn = False, False

        self.up, self.dn = int(up), int(dn)
        self.mode_sync = self.mode_meta
        self.mode_meta = mode
        self.ring = ((self.ring << 1) | (self.ring >> 7)) & 0xFF
        return self.up, self.dn
