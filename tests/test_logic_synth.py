import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/tx_prbs.sv", "rtl/tx_gearbox.sv", "rtl/tx_regs.sv", "rtl/tx_zcal.sv", "rtl/tx_seq.sv", "rtl/tx_train.sv",
       "rtl/tx_logic.sv"]
SCRIPT = ("read_verilog -sv -I rtl {sources}; hierarchy -check -top tx_logic; proc; check -assert; synth -top tx_logic; "
          "check -assert; stat; select -assert-none t:$*latch* t:$_DLATCH*; write_verilog -noattr {netlist}")


def test_yosys_synthesises_tx_logic(tmp_path):
    assert shutil.which("yosys"), "yosys is not on the PATH"
    netlist = tmp_path / "tx_logic_synth.v"
    log = tmp_path / "yosys.log"
    done = subprocess.run(["yosys", "-l", str(log), "-p",
                           SCRIPT.format(sources=" ".join(RTL), netlist=netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    text = log.read_text() if log.is_file() else done.stdout + done.stderr
    assert done.returncode == 0, text[-3000:]
    assert not re.search(r"\bERROR\b", text), "yosys reported an error"
    assert not re.search(r"^Latch inferred for", text, re.M), "yosys inferred a latch"
    assert not re.search(r"^\s*\d+\s+\$_?(dlatch|DLATCH)", text, re.M), "a latch cell in the netlist"
    assert not re.search(r"no driver|undriven|is used but has no driver", text, re.I), "undriven signal"
    assert "Found and reported 0 problems" in text, "yosys check found problems"
    assert "=== tx_logic ===" in text
    # Every output of tx_logic is driven by logic in the netlist
    assert netlist.is_file() and "module tx_logic" in netlist.read_text()
