"""Writes the raw-file cases of the measurement tests into a folder: ngspice runs square.sp there,
and the truncated and garbled copies are cut from its binary output."""

import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent


def make(folder):
    folder = Path(folder)
    shutil.copy(HERE / "square.sp", folder / "square.sp")
    subprocess.run(["ngspice", "-b", "square.sp"], cwd=folder, check=True, capture_output=True, timeout=120)
    data = (folder / "square.raw").read_bytes()
    (folder / "square_truncated.raw").write_bytes(data[: len(data) * 2 // 3])
    header_end = data.index(b"Binary:\n")
    garbled = data[:header_end].replace(b"No. Points:", b"No. Pointz:") + data[header_end:]
    (folder / "square_garbled.raw").write_bytes(garbled)
    return folder


if __name__ == "__main__":
    make(sys.argv[1] if len(sys.argv) > 1 else ".")
