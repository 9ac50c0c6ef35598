"""Writes the raw-file cases of the measurement tests: ngspice runs square.sp, and the
truncated and garbled copies are cut from its binary output."""

import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent


def main():
    subprocess.run(["ngspice", "-b", "square.sp"], cwd=HERE, check=True, capture_output=True)
    data = (HERE / "square.raw").read_bytes()
    (HERE / "square_truncated.raw").write_bytes(data[: len(data) * 2 // 3])
    header_end = data.index(b"Binary:\n")
    garbled = data[:header_end].replace(b"No. Points:", b"No. Pointz:") + data[header_end:]
    (HERE / "square_garbled.raw").write_bytes(garbled)


if __name__ == "__main__":
    main()
