import importlib.util
import re
import subprocess

from conftest import HERE
from sram10t import word_table

ROOT = HERE.parent
SCRIPT = ROOT / "scripts" / "gen_macro_words.py"
INCLUDE = ROOT / "tb" / "macro_words.svh"
SOURCES = [HERE / "cases" / "macro_stim_tb.sv", ROOT / "tb" / "macro_stim.sv", ROOT / "rtl" / "sram_cal_ctrl.sv"]

spec = importlib.util.spec_from_file_location("gen_macro_words", SCRIPT)
gen_macro_words = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen_macro_words)


def committed(name):
    """The operations of one function in the committed include."""
    body = INCLUDE.read_text().split(f"function automatic logic [20:0] {name}(")[1].split("endfunction")[0]
    return [(write == "1", int(row), int(word, 16))
            for write, row, word in re.findall(r"\{1'b(\d), 4'd(\d+), 16'h([0-9a-f]{4})\}", body)]


# TABLE CONDITIONS
def test_committed_include_is_the_script_output():
    assert INCLUDE.read_text() == gen_macro_words.include_text()


def test_addressing_words_are_distinct_by_row_and_by_column():
    operations = committed("addressing_op")
    assert len(operations) == 32
    assert [write for write, _, _ in operations] == [True] * 16 + [False] * 16
    writes = [row for _, row, _ in operations[:16]]
    reads = [row for _, row, _ in operations[16:]]
    assert sorted(writes) == list(range(16)) and sorted(reads) == list(range(16))
    assert reads not in (writes, writes[::-1])
    assert word_table.sequence_faults(operations) == []
    assert word_table.distinctness_faults(word_table.written_words(operations)) == []


def test_random_case_sequence():
    operations = committed("random_op")
    assert word_table.sequence_faults(operations) == []
    assert word_table.distinctness_faults(word_table.written_words(operations)) == []
    pairs = list(zip(operations, operations[1:]))
    assert any(first[0] and not second[0] and first[1] == second[1] for first, second in pairs)
    assert any(not first[0] and not second[0] and first[1] == second[1] for first, second in pairs)
    assert sum(not write for write, _, _ in operations) == 18


def test_a_repeated_word_fails():
    words = word_table.random_words(1)
    words[9] = words[4]
    assert any("rows 4 and 9" in fault for fault in word_table.distinctness_faults(words))


def test_two_columns_alike_fail():
    words = [word & ~(1 << 12) | ((word >> 3) & 1) << 12 for word in word_table.random_words(1)]
    faults = word_table.distinctness_faults(words)
    assert faults == ["bits 3 and 12 read alike over the rows"]


def test_walking_one_passes_and_checkerboard_fails():
    assert word_table.distinctness_faults([1 << row for row in range(16)]) == []
    faults = word_table.distinctness_faults([0xAAAA if row % 2 else 0x5555 for row in range(16)])
    assert "rows 0 and 2 both hold 5555" in faults
    assert "bits 0 and 2 read alike over the rows" in faults


def test_a_stale_read_fails():
    operations = [(True, 3, 0x1234), (False, 3, 0x1234), (False, 4, 0x0000)]
    assert word_table.sequence_faults(operations) == ["operation 2: read of row 4 expects 0000"]
    operations = [(True, 3, 0x1234), (True, 3, 0x4321), (False, 3, 0x1234)]
    assert len(word_table.sequence_faults(operations)) == 1


# LOGIC SIMULATION
def simulate(tmp_path, mode, *plusargs):
    image = tmp_path / f"{mode or 'checkerboard'}.vvp"
    defines = [f"-D{mode}"] if mode else []
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", *defines, "-I", str(ROOT / "tb"),
                    "-s", "macro_stim_tb", "-o", str(image), *map(str, SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, check=True)
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (\d+)$", result.stdout)}, result.stdout


def port_log(stdout):
    """The operations that reached the core after calibration, as (write, row, word)."""
    return [(kind == "write", int(row), int(word, 16))
            for kind, row, word in re.findall(r"(?m)^(write|read) (\d+) ([0-9a-f]{4})", stdout)]


def test_stimuli_read_back_clean(tmp_path):
    for mode, reads in [("ADDRESSING", 16), ("RANDOM_WORDS", 18), ("", 32), ("REPEAT_BITS", 9)]:
        figures, _ = simulate(tmp_path, mode)
        assert figures == {"done": 1, "cal_fail": 0, "reads": reads, "bit_errors": 0}, mode


def test_addressing_catches_what_the_checkerboard_misses(tmp_path):
    faults = [("+alias_from=5", "+alias_to=3"), ("+alias_from=12", "+alias_to=14"),
              ("+swap_first=2", "+swap_second=4"), ("+swap_first=7", "+swap_second=9")]
    for fault in faults:
        assert simulate(tmp_path, "", *fault)[0]["bit_errors"] == 0, fault
        assert simulate(tmp_path, "ADDRESSING", *fault)[0]["bit_errors"] > 0, fault


def test_port_plays_the_tables(tmp_path):
    assert port_log(simulate(tmp_path, "ADDRESSING")[1]) == committed("addressing_op")
    assert port_log(simulate(tmp_path, "RANDOM_WORDS")[1]) == committed("random_op")


def test_checkerboard_is_unchanged(tmp_path):
    board = [0xAAAA if row % 2 else 0x5555 for row in range(16)]
    expected = ([(True, row, board[row]) for row in range(16)] + [(False, row, board[row]) for row in range(16)] +
                [(True, row, board[row] ^ 0xFFFF) for row in range(16)] +
                [(False, row, board[row] ^ 0xFFFF) for row in reversed(range(16))])
    assert port_log(simulate(tmp_path, "")[1]) == expected


def test_decks_measure_every_read_within_the_cap():
    # reset, START, six steps at each of the eight codes, the operations and done
    for deck, name in [(ROOT / "benches" / "addressing.sp", "addressing_op"),
                       (HERE / "cases" / "macro_random.sp", "random_op")]:
        text = deck.read_text()
        operations = committed(name)
        assert int(re.search(r"(?m)^\.csparam reads=(\d+)$", text).group(1)) == \
            sum(not write for write, _, _ in operations)
        cap_ns = float(re.search(r"(?m)^\.csparam tcap=(\d+)u$", text).group(1)) * 1000
        assert cap_ns > (3.25 + 8 * 6 + len(operations) + 2) * 40
