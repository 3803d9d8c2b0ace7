import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import offset_bench  # noqa: E402
import slicer_trim as trim  # noqa: E402

VDD = 1.2


class FakeSlice:
    """Stands in for ngspice: four slicers whose thresholds are linear in their own code, their
    partner's code and the temperature, behind a front end with an offset and a gain."""

    def __init__(self, offsets, step=2.3e-3, kick=0.3e-3, drift=10e-6, zero=1.2e-3, gain=0.6, delay=80e-12):
        self.offsets = offsets
        self.step = step
        self.kick = kick
        self.drift = drift
        self.zero = zero
        self.gain = gain
        self.delay = delay
        self.temperature = 27.0
        self.now = 0.0
        # the codes that the bench's deck starts with
        self.state = {"input": 0.0}
        for slicer, code in {"e0": 0, "o0": 0, "e1": 8, "o1": 8}.items():
            for bit, level in zip(range(6, -1, -1), trim.code_bits(code)):
                self.state[f"{slicer}_{bit}"] = VDD * level
        self.history = [(-1.0, dict(self.state))]

    def code(self, state, slicer):
        bits = [int(state[f"{slicer}_{b}"] > VDD / 2) for b in range(6, -1, -1)]
        value = int("".join(map(str, bits)), 2)
        return value - 128 if value >= 64 else value

    def threshold(self, state, slicer):
        partner = slicer[0] + str(1 - int(slicer[1]))
        return (self.zero + self.offsets[slicer] + self.step * self.code(state, slicer)
                + self.kick * self.code(state, partner) + self.drift * (self.temperature - 27.0))

    def state_at(self, time):
        return [state for moment, state in self.history if moment < time][-1]

    def slicer_input(self, time):
        return self.zero + self.gain * self.state_at(time)["input"]

    def edges(self, slicer):
        first = trim.FIRST_EDGE + (trim.UI if slicer[0] == "o" else 0.0) + self.delay
        count = int((self.now - first) // trim.PERIOD) + 1
        return [first + k * trim.PERIOD for k in range(count)]

    # the part of Spice that Clocked uses

    def command(self, *lines):
        for line in lines:
            code = re.match(r"alter vc(\d)_(\w\w) dc = (\S+)", line)
            if code:
                self.state[f"{code.group(2)}_{code.group(1)}"] = float(code.group(3))
            elif line.startswith("option temp="):
                self.temperature = float(line.split("=")[1])
        self.history.append((self.now, dict(self.state)))
        return {}

    def set_input(self, value):
        self.state["input"] = value
        self.history.append((self.now, dict(self.state)))

    def values(self, *lines):
        found = {}
        for line in lines:
            edge = re.match(r"meas tran (\w+) when v\((cks0|cks180)\)", line)
            sample = re.match(r"meas tran (input_[pn]) find v\((ctp|ctn)\) at=(\S+)", line)
            if edge:
                found[edge.group(1)] = trim.FIRST_EDGE + (trim.UI if edge.group(2) == "cks180" else 0) + self.delay
            elif sample:
                level = self.slicer_input(float(sample.group(3)))
                found[sample.group(1)] = 0.8 + (level / 2 if sample.group(2) == "ctp" else -level / 2)
        return found

    def start(self, stop, until):
        self.now = 0.0
        self.history = [(-1.0, dict(self.state))]
        self.now = until

    def advance(self, until):
        self.now = until

    def last(self, node):
        slicer = re.match(r"v\(q_(\w\w)\)", node).group(1)
        edge = self.edges(slicer)[-1]
        state = self.state_at(edge)
        return VDD if self.slicer_input(edge) > self.threshold(state, slicer) else 0.0


def run_fake(offsets, **options):
    fake = FakeSlice(offsets, **options)
    return fake, offset_bench.measure(fake, VDD, 8, fake.set_input)


def data_mode_offset(fake, found, slicer, temperature=27.0):
    """Threshold of a slicer at its trim, partner at its trim plus or minus 8, less the zero level."""
    partner = slicer[0] + str(1 - int(slicer[1]))
    partner_code = found["trims"][partner] + (8 if partner[1] == "1" else -8)
    return (fake.offsets[slicer] + fake.step * found["trims"][slicer] + fake.kick * partner_code
            + fake.drift * (temperature - 27.0))


@pytest.mark.parametrize("offsets", [
    {"e0": 7.0e-3, "e1": -3.1e-3, "o0": 0.4e-3, "o1": -12.5e-3},
    {"e0": -12.5e-3, "e1": 0.4e-3, "o0": -3.1e-3, "o1": 7.0e-3},
])
def test_trims_and_offsets_of_a_known_slice(offsets):
    fake, found = run_fake(offsets)
    for slicer, offset in offsets.items():
        partner = slicer[0] + str(1 - int(slicer[1]))
        at_trim = offset + fake.kick * (8 if partner[1] == "1" else -8)
        code = found["trims"][slicer]
        assert at_trim + fake.step * code < 0 <= at_trim + fake.step * (code + 1)
        assert found["raw"][slicer] == pytest.approx(at_trim, abs=offset_bench.RAW_RESOLUTION / 2 + 0.1e-3)
        assert found["residual"][slicer] == pytest.approx(data_mode_offset(fake, found, slicer), abs=0.6e-3)
        assert found["as_trimmed"][slicer] == pytest.approx(at_trim + fake.step * code, abs=0.6e-3)
        for temperature in (0, 100):
            assert found["drift"][(slicer, temperature)] == pytest.approx(
                data_mode_offset(fake, found, slicer, temperature), abs=0.6e-3)
    assert found["zero"]["even"] == pytest.approx(1.2e-3, abs=1e-9)
    assert found["gain"] == pytest.approx(0.6, rel=0.1)
    assert found["at_end"] == []


def test_worst_trimmed_offset_follows_the_partner_kick():
    offsets = {"e0": 1.0e-3, "e1": 1.0e-3, "o0": 1.0e-3, "o1": 1.0e-3}
    _, quiet = run_fake(offsets, kick=0.0)
    _, kicked = run_fake(offsets, kick=0.5e-3)
    assert trim.worst(quiet["residual"])[1] <= 2.3e-3 + 0.6e-3
    assert trim.worst(kicked["residual"])[1] != pytest.approx(trim.worst(quiet["residual"])[1], abs=0.2e-3)


def test_offset_beyond_the_range_ends_at_a_code():
    _, found = run_fake({"e0": 0.5, "e1": 0.0, "o0": 0.0, "o1": 0.0})
    assert found["trims"]["e0"] == -64
    assert found["at_end"] == ["e0"]
