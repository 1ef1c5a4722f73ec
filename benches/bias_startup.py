#!/usr/bin/env python3
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup", ROOT / "benches/startup.py")
startup = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(startup)


# benches/bias_startup.sp keeps the times of benches/startup.sp, so its record is read the same way
def main():
    try:
        design = startup.tail_line_design(startup.BIAS.read_text(), startup.PREAMP.read_text(),
                                          startup.ROW.read_text())
    except (OSError, startup.NetlistError) as error:
        sys.exit(f"bias_startup: design current of the tail line: {error}")
    startup.report("bias_startup.txt", design)


if __name__ == "__main__":
    main()
