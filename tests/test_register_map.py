"""The register tables of the documents against the register block's RTL."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DOCUMENTS = ["rtl/README.md", "doc/datasheet.md"]


def rtl_registers(text):
    """Address and reset value of every register in regs.sv, the reset None for a read-only one."""
    addresses = {name: int(value, 16) for name, value in
                 re.findall(r"localparam logic \[7:0\] (\w+)\s*=\s*8'h([0-9a-f]+);", text)}
    widths = {name: int(high) - int(low) + 1 for high, low, name in
              re.findall(r"output logic(?: signed)? \[(\d+):(\d+)\]\s+(\w+)", text)}
    widths.update({name: 1 for name in re.findall(r"output logic\s+(\w+),", text)})
    reset_block = re.search(r"if \(!rst_n\) begin(.*?)end else", text, re.S).group(1)
    bases = {"b": 2, "d": 10, "h": 16}
    resets = {name: int(value, bases[base]) for name, base, value in
              re.findall(r"(\w+)\s*<=\s*\d+'s?([bdh])([0-9a-f]+);", reset_block)}
    written = set(re.findall(r"^\s*(\w+):\s*(?:begin|\w+\s*<=)", text.split("else if (we)")[1].split("endcase")[0],
                             re.M))

    registers = {}
    read_mux = text.split("always_comb")[1]
    for name, fields in re.findall(r"^\s*(\w+):\s*rdata = (.*);", read_mux, re.M):
        if name == "default":
            continue
        if name not in written:
            registers[name] = (addresses[name], None)
            continue
        value, offset = 0, 0
        for field in reversed([item.strip() for item in fields.strip("{}").split(",")]):
            constant = re.fullmatch(r"(\d+)'d(\d+)", field)
            if constant:
                width, bits = int(constant.group(1)), int(constant.group(2))
            else:
                width, bits = widths[field], resets[field]
            value |= bits << offset
            offset += width
        registers[name] = (addresses[name], value)
    return registers


def document_registers(text):
    """Address and reset of every row of a document's register table, None for a read-only one."""
    rows = {}
    for address, name, reset in re.findall(r"^\| (0x[0-9a-f]{2}) \| (\w+) \| [^|]* \| ([^|]*) \|", text, re.M):
        reset = reset.strip()
        rows[name] = (int(address, 16), None if reset == "read only" else int(reset, 0))
    return rows


@pytest.fixture(scope="module")
def rtl():
    return rtl_registers((ROOT / "rtl/regs.sv").read_text())


def test_rtl_parse_reads_known_registers(rtl):
    assert rtl["CTRL"] == (0x00, 0x0008)
    assert rtl["BIAS_WAIT"] == (0x07, 125)
    assert rtl["STATUS"] == (0x10, None)
    assert len(rtl) == 28


@pytest.mark.parametrize("document", DOCUMENTS)
def test_document_table_matches_the_rtl(document, rtl):
    rows = document_registers((ROOT / document).read_text())
    assert rows == rtl


def test_a_changed_reset_is_caught(rtl):
    text = (ROOT / "doc/datasheet.md").read_text().replace("| 0x07 | BIAS_WAIT | [15:0] | 125 |",
                                                          "| 0x07 | BIAS_WAIT | [15:0] | 126 |")
    assert document_registers(text) != rtl
