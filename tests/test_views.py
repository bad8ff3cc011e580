# ----------------------------------------------------------------------------
# test_views.py  pin view of the macro against the model
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

PINS = ["vdd", "vss", "inp", "inn", "clk", "range_l", "trim1", "trim0", "qp", "qn"]


def ports(path, module):
    text = (ROOT / path).read_text()
    header = re.search(rf"module\s+{module}\b.*?\((.*?)\);", text[text.index(f"module {module}"):], re.S)
    assert header, f"no port list of {module} in {path}"
    body = re.sub(r"//.*", "", header.group(1))
    return [re.findall(r"(\w+)\s*$", item.strip())[0] for item in body.split(",") if item.strip()]


def test_macro_view_has_the_pins():
    assert ports("cells/dunlin_adc.v", "dunlin_adc") == PINS


def test_model_takes_the_same_pins():
    text = (ROOT / "cells/dunlin_model.sv").read_text()
    start = text.index("module dunlin_model #(")
    body = text[start:]
    listing = body[body.index(") (") + 3:body.index(");")]
    listing = re.sub(r"//.*", "", listing)
    names = [re.findall(r"(\w+)\s*$", item.strip())[0] for item in listing.split(",") if item.strip()]
    assert names == PINS


def test_macro_view_reads_in_icarus_and_yosys(tmp_path):
    iverilog = shutil.which("iverilog")
    yosys = shutil.which("yosys")
    assert iverilog, "iverilog is not on PATH"
    assert yosys, "yosys is not on PATH"
    view = str(ROOT / "cells/dunlin_adc.v")
    subprocess.run([iverilog, "-g2012", "-o", str(tmp_path / "view"), view], check=True)
    done = subprocess.run([yosys, "-q", "-p", f"read_verilog {view}; hierarchy -top dunlin_adc; stat"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
