import os

from spenra import deck
from spenra.measure import LSB
from spenra.session import Session, SimulationError

# the code register's outputs settle about 0.53 ns after the source's rising edge at the
# slow corners (the clk pin's buffer, the register clock and the flops' clock to q), and
# 0.4 ns read the previous conversion's code there; the next input is set at the same
# time, still before the samplers turn on at the slow corners
READ_AFTER = 0.65e-9


def logic_level(name, value, vdd):
    if abs(value - vdd / 2) < 0.3 * vdd:
        raise SimulationError(f"{name} at {value:.3f} V is no logic level")
    return int(value > vdd / 2)


def environment():
    try:
        return (float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
                os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def cosim_session(directory, header, netlist, name, title, slots, step, xtrtol, **options):
    # adc_core with the sequencer co-simulated, released from power-down after the supply
    # ramp; xtrtol restores the step control that a bridge cuts to trtol 1
    text = deck.converter(title, header, netlist, os.getcwd(), deck.capture_time(slots - 1), step=step,
                          sequencer=True, pd="release", **options)
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    session = Session(path, directory)
    if xtrtol:
        session.command(f"set xtrtol={xtrtol}")
    return session


class Converter:
    # one conversion a period: the input moves 0.85 ns before the sampling edge of the
    # next slot, and the code is read from the register once the edge that ends that
    # conversion has captured it
    def __init__(self, session, vdd, slot=0):
        self.session, self.vdd, self.slot, self.log = session, vdd, slot, []
        session.advance(deck.capture_time(slot) + READ_AFTER)

    def code(self):
        levels = self.session.values([f"v({bit})" for bit in deck.CODE_BITS])
        code = 0
        for name in (f"v({bit})" for bit in deck.CODE_BITS):
            code = 2 * code + logic_level(name, levels[name], self.vdd)
        return code

    def convert(self, level):
        self.slot += 1
        self.session.alter("vsp", deck.VCM + level * LSB / 2)
        self.session.alter("vsn", deck.VCM - level * LSB / 2)
        self.session.advance(deck.capture_time(self.slot) + READ_AFTER)
        code = self.code()
        self.log.append((self.slot, level, code))
        print(f"slot {self.slot}: {level:+.4f} LSB gives code {code}")
        return code

    def wait(self, slots):
        for _ in range(slots):
            self.slot += 1
            self.session.advance(deck.capture_time(self.slot) + READ_AFTER)
