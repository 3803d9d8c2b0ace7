import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "sw/rx_train.c"
REGISTERS = ROOT / "sw/rx_train_regs.h"
FAKE = ROOT / "tests/cases/sw/fake_device.c"
GLUE = ROOT / "sw/rx_dpi.c"
DRIVER = ROOT / "tests/cases/sw/dpi_driver.c"
PACKAGE = ROOT / "rtl/rx_pkg.sv"

# done in state 13 with shift setting 2, fail in state 14
DONE = 0x2D02
FAIL = 0xE04
NEVER = 10**6


def build(folder, name, sources, *flags):
    compiler = shutil.which("gcc")
    assert compiler, "gcc is missing, so the training library can't be built"
    binary = folder / name
    done = subprocess.run([compiler, "-std=c99", "-O1", "-Wall", "-Wextra", "-pedantic", "-Werror", *flags,
                           f"-I{ROOT / 'sw'}", *map(str, sources), "-o", str(binary)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return binary


@pytest.fixture(scope="module")
def fake(tmp_path_factory):
    return build(tmp_path_factory.mktemp("sw"), "fake_device", [LIBRARY, FAKE])


@pytest.fixture(scope="module")
def driver(tmp_path_factory):
    return build(tmp_path_factory.mktemp("dpi"), "dpi_driver", [LIBRARY, GLUE, DRIVER], "-pthread")


def run(binary, *arguments):
    done = subprocess.run([str(binary), *map(str, arguments)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = {}
    for line in done.stdout.splitlines():
        key, _, rest = line.partition(" ")
        assert key not in lines, f"{key} printed twice"
        lines[key] = rest.split()
    return lines


def result(lines, key):
    value, name = lines[key]
    return int(value), name


def numbers(lines, key):
    return [int(word) for word in lines[key]]


def package_values(prefix, width):
    found = dict(re.findall(rf"localparam\s+logic\s+\[\d+:0\]\s+{prefix}_(\w+)\s*=\s*{width}'([dh][0-9A-Fa-f]+);",
                            PACKAGE.read_text()))
    return {name: int(text[1:], 16 if text[0] == "h" else 10) for name, text in found.items()}


def header_values(prefix):
    found = re.findall(rf"#define\s+{prefix}_(\w+)\s+(0x[0-9A-Fa-f]+|\d+)u\b", REGISTERS.read_text())
    return {name: int(text, 0) for name, text in found}


def test_done_training_reads_back_unpacked_and_sign_extended(fake):
    lines = run(fake, "train", 3, DONE, 10, -1)
    assert result(lines, "open") == (0, "OK")
    assert result(lines, "train") == (0, "OK")
    assert numbers(lines, "polls") == [4]
    assert numbers(lines, "starts") == [1]
    assert numbers(lines, "ctrl") == [3]
    assert numbers(lines, "status") == [0, 1, 0, 0, 13, 2]
    assert numbers(lines, "trims") == [-5, 12, -64, 63]
    assert numbers(lines, "codes") == [-17, 9, -1, 30]
    assert numbers(lines, "levels") == [460, -12, -300, 5]
    assert numbers(lines, "h1") == [140, -146]


def test_shift_setting_is_read_from_its_own_two_bits(fake):
    for setting in range(4):
        lines = run(fake, "train", 1, 0xD02 | setting << 12, 10, -1)
        assert numbers(lines, "status") == [0, 1, 0, 0, 13, setting]
    # the bits beside the field are not part of it
    lines = run(fake, "train", 1, 0x10D02 | 1 << 12, 10, -1)
    assert numbers(lines, "status") == [0, 1, 0, 0, 13, 1]


def test_each_fail_status_has_its_own_code(fake):
    statuses = package_values("STATUS", 4)
    assert len(statuses) == 10 and statuses["NONE"] == 0
    errors = {}
    for name, code in statuses.items():
        if name == "NONE":
            continue
        lines = run(fake, "train", 2, FAIL | code << 4, 10, -1)
        value, named = result(lines, "train")
        assert named == name
        assert value < 0
        assert numbers(lines, "status") == [0, 0, 1, code, 14, 0]
        errors[name] = value

    # a fail without a known code, a time-out, a bus error and a bad argument are told apart from them
    for code in (0, 12):
        value, named = result(run(fake, "train", 2, FAIL | code << 4, 10, -1), "train")
        assert named == "UNKNOWN_STATUS"
        errors[f"unknown_{code}"] = value
    assert errors.pop("unknown_0") == errors["unknown_12"]
    errors["timeout"] = result(run(fake, "train", NEVER, DONE, 5, -1), "train")[0]
    errors["bus"] = result(run(fake, "train", 3, DONE, 10, 2), "train")[0]
    errors["argument"] = result(run(fake, "null"), "train")[0]
    assert len(set(errors.values())) == len(errors) == len(statuses) + 3


def test_busy_status_times_out_after_exactly_the_given_polls(fake):
    for polls in (1, 7, 250):
        lines = run(fake, "train", NEVER, DONE, polls, -1)
        assert result(lines, "train")[1] == "TIMEOUT"
        assert numbers(lines, "polls") == [polls]
        assert numbers(lines, "status")[0] == 1

    # done on the last allowed poll, and one poll too late
    assert result(run(fake, "train", 6, DONE, 7, -1), "train")[1] == "OK"
    lines = run(fake, "train", 7, DONE, 7, -1)
    assert result(lines, "train")[1] == "TIMEOUT"
    assert numbers(lines, "polls") == [7]


def test_bus_error_returns_its_code(fake):
    # accesses: STATUS and CTRL reads of open, the start, then the polls
    assert result(run(fake, "train", 3, DONE, 10, 0), "open")[1] == "BUS_ERROR"
    assert result(run(fake, "train", 3, DONE, 10, 1), "open")[1] == "BUS_ERROR"
    lines = run(fake, "train", 3, DONE, 10, 2)
    assert result(lines, "train")[1] == "BUS_ERROR"
    assert numbers(lines, "starts") == [0]
    lines = run(fake, "train", 3, DONE, 10, 4)
    assert result(lines, "train")[1] == "BUS_ERROR"
    assert numbers(lines, "polls") == [1]
    lines = run(fake, "train", 3, DONE, 10, 7)
    assert result(lines, "train")[1] == "OK"
    assert result(lines, "read_trims")[1] == "BUS_ERROR"
    assert result(lines, "read_codes")[1] == "OK"
    assert result(lines, "read_h1")[1] == "OK"


def test_null_argument_returns_its_code_without_a_bus_access(fake):
    lines = run(fake, "null")
    assert result(lines, "open") == (0, "OK")
    assert numbers(lines, "accesses_before_open") == [0]
    assert numbers(lines, "accesses") == [0]
    checked = [key for key in lines if key not in ("open", "accesses_before_open", "accesses")]
    assert len(checked) == 15
    values = {result(lines, key) for key in checked}
    assert len(values) == 1
    value, name = values.pop()
    assert name == "BAD_ARGUMENT" and value < 0


def test_open_rejects_a_device_that_does_not_answer_as_rx_logic(fake):
    for status, control in ((0x101, 0x1), (0x0, 0x0), (0x10D02, 0x5), (0x13D02, 0x1)):
        assert result(run(fake, "open", status, control), "open")[1] == "OK"
    for status, control in ((0xFFFFFFFF, 0x1), (0x101, 0xFFFFFFFF), (0x101, 0x3), (0x4101, 0x1), (0x109, 0x1)):
        lines = run(fake, "open", status, control)
        assert result(lines, "open")[1] == "NO_DEVICE"
        assert result(lines, "status_after_open")[1] == "BAD_ARGUMENT"
        assert numbers(lines, "accesses") == [2]


def test_prbs_check_counts_after_the_lock(fake):
    lines = run(fake, "check", DONE, 5, 37, 20, -1)
    assert result(lines, "check") == (37, "UNDEFINED")
    assert numbers(lines, "check_polls") == [6]
    assert numbers(lines, "error_reads") == [20]
    assert numbers(lines, "check_ctrl") == [0]

    # bits above the 24-bit count are not part of it
    assert result(run(fake, "check", DONE, 0, 0xAB000025, 3, -1), "check")[0] == 37

    lines = run(fake, "check", DONE, 20, 37, 20, -1)
    assert result(lines, "check")[1] == "TIMEOUT"
    assert numbers(lines, "check_polls") == [20]
    assert numbers(lines, "error_reads") == [0]
    assert numbers(lines, "check_ctrl") == [0]

    assert result(run(fake, "check", 0x901, 0, 37, 20, -1), "check")[1] == "BUSY"
    lines = run(fake, "check", DONE, 0, 37, 20, 6)
    assert result(lines, "check")[1] == "BUS_ERROR"
    assert numbers(lines, "check_ctrl") == [0]


def test_every_code_has_its_own_name(fake):
    done = subprocess.run([str(fake), "names"], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    named = {}
    for line in done.stdout.splitlines():
        label, code, name = line.split()
        assert label == "name"
        named[int(code)] = name
    assert len(named) == 36
    defined = {code: name for code, name in named.items() if name != "UNDEFINED"}
    assert defined[0] == "OK"
    assert set(defined.values()) >= {"BAD_ARGUMENT", "BUS_ERROR", "TIMEOUT", "NO_DEVICE", "BUSY", "UNKNOWN_STATUS"}
    assert set(defined.values()) >= set(package_values("STATUS", 4)) - {"NONE"}
    assert len(set(defined.values())) == len(defined)
    assert all(code <= 0 for code in defined)


def test_dpi_glue_hands_the_accesses_over_one_at_a_time(driver):
    # open reads two registers, then a start, six polls and five reads of the results
    lines = run(driver, 5, FAIL | 1 << 4 | 3 << 12, 100)
    assert lines["start"] == ["0"]
    assert lines["second_start"] == ["BUSY"]
    assert result(lines, "result") == (-11, "CAL_RANGE")
    assert numbers(lines, "accesses") == [13, 1]
    assert numbers(lines, "polls") == [6]
    assert numbers(lines, "status") == [0, 0, 1, 1, 14, 0, 3]
    assert numbers(lines, "trims") == [-5, 12, -64, 63]
    assert numbers(lines, "codes") == [-17, 9, -1, 30]
    assert numbers(lines, "levels") == [460, -12, -300, 5]
    assert numbers(lines, "h1") == [140, -146]
    assert numbers(lines, "next_after_end") == [0]

    lines = run(driver, NEVER, DONE, 7)
    assert result(lines, "result")[1] == "TIMEOUT"
    assert numbers(lines, "polls") == [7]
    assert numbers(lines, "status")[0] == 1


def test_register_map_agrees_with_the_rtl_package():
    addresses = package_values("ADDR", 8)
    assert len(addresses) >= 20
    header = header_values("RX_REG")
    assert len(header) >= 9
    for name, address in header.items():
        assert addresses[name] == address, name
    codes = header_values("RX_CODE")
    assert codes == package_values("STATUS", 4)
