import shutil

import pytest

from benches import logic_reset

GOOD = """check reset_idle 1.0 0
check running 900.0 2
unknown running BAND[3]
unknown running HOLD
check later 1900.0 1
unknown later HOLD
summary checks 3 unknown_outputs 2
reset_tb.sv:112: $finish called at 1900000000 (1fs)
"""


def rtl_copy(tmp_path, file_name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(logic_reset.RTL, folder)
    path = folder / file_name
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return folder


def test_rtl_outputs_known(tmp_path):
    assert logic_reset.run(tmp_path) == 0


def test_missing_reset_is_found(tmp_path):
    folder = rtl_copy(tmp_path, "sequencer.sv", "      hold           <= 1'b0;\n", "")
    assert logic_reset.run(tmp_path / "build", folder) == 1


def test_compile_error_raises(tmp_path):
    folder = rtl_copy(tmp_path, "registers.sv", "endmodule", "endmodul")
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(tmp_path / "build", folder)


def test_missing_simulator_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_reset.shutil, "which", lambda name: None)
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.run(tmp_path)


def test_parse_counts_distinct_bits():
    assert logic_reset.parse(GOOD) == 2


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("summary checks 3 unknown_outputs 2\n", ""),
    GOOD.replace("summary checks 3", "summary checks 4"),
    GOOD.replace("unknown_outputs 2", "unknown_outputs 3"),
    GOOD.replace("check later 1900.0 1", "check later 1900.0 2"),
    GOOD.replace("unknown running HOLD", "unknown running HOLD\nunknown running HOLD"),
    GOOD.replace("unknown later HOLD", "unknown elsewhere HOLD"),
    GOOD.replace("unknown running BAND[3]", "unknown running BAND[x]"),
    GOOD.replace("check reset_idle 1.0 0", "check reset_idle 1.0 0\nsegmentation fault"),
    GOOD + "check late 2000.0 0\n",
    GOOD.replace("check running 900.0 2", "check running 900.0 two"),
])
def test_garbled_output_raises(text):
    with pytest.raises(logic_reset.ResetTestError):
        logic_reset.parse(text)
