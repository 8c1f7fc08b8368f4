# ==============================================================================
# raw_cases.py  ngspice raw files made at test time
# ==============================================================================
"""Runs the decks in tests/cases through ngspice and writes the raw files,
and garbled copies of them, into a temporary folder; no raw file is committed."""

import os
import shutil
import struct
import subprocess
import tempfile
from pathlib import Path

CASES = Path(__file__).parent / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def _spiceinit(folder):
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def _ngspice(folder, deck, *options):
    shutil.copyfile(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", *options, deck], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}")


def make(folder):
    folder = Path(folder)
    _spiceinit(folder)
    _ngspice(folder, "raw_divider.sp")
    _ngspice(folder, "raw_plots.sp", "-r", "raw_plots.raw")
    _ngspice(folder, "names_hier.sp")

    tran_binary = (folder / "raw_tran_binary.raw").read_bytes()
    dc_binary = (folder / "raw_dc_binary.raw").read_bytes()
    dc_ascii = (folder / "raw_dc_ascii.raw").read_text()
    header, values = dc_ascii.split("Values:\n")

    # garbled copies
    (folder / "raw_empty.raw").write_text("")
    (folder / "raw_truncated.raw").write_bytes(tran_binary[:-100])
    (folder / "raw_extra_bytes.raw").write_bytes(dc_binary + struct.pack("<d", 1.0))
    (folder / "raw_no_values.raw").write_text(header)

    kept = [line for line in header.splitlines(keepends=True) if not line.startswith("\t")]
    no_variables = "".join(kept).replace("No. Variables: 4", "No. Variables: 0")
    (folder / "raw_no_variables.raw").write_text(no_variables + "Values:\n")

    value_lines = values.rstrip("\n").split("\n")
    (folder / "raw_short_values.raw").write_text(header + "Values:\n" + "\n".join(value_lines[:-1]) + "\n")

    nan_values = values.replace("\t3.750000000000000e-01\n", "\tnan\n", 1)
    assert nan_values != values
    (folder / "raw_nan_ascii.raw").write_text(header + "Values:\n" + nan_values)

    garbled = values.replace("\t3.750000000000000e-01\n", "\t3.75000000o000000e-01\n", 1)
    (folder / "raw_not_number.raw").write_text(header + "Values:\n" + garbled)

    start = dc_binary.index(b"Binary:\n") + len(b"Binary:\n")
    point, column, variables = 2, 2, 4
    offset = start + 8 * (point * variables + column)
    nan_binary = dc_binary[:offset] + struct.pack("<d", float("nan")) + dc_binary[offset + 8:]
    (folder / "raw_nan_binary.raw").write_bytes(nan_binary)

    misnumbered = values.replace("\n 3\t", "\n 5\t", 1)
    assert misnumbered != values
    (folder / "raw_misnumbered.raw").write_text(header + "Values:\n" + misnumbered)
    return folder


# one folder for the whole test session
RAW = make(tempfile.mkdtemp(prefix="cachet-raw-"))
