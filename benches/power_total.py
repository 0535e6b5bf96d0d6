"""power's post script: the logic's power added to the analog blocks' and references'.

The deck wrote analog_uw into its log (run.log in $SIGNOFF_DIR); the logic's
power comes from flow/logic_power.sh run here, in a folder of its own. It
prints logic_uw and total_uw, or nothing and a non-zero exit on a failure.
"""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from measure import MeasureError, read_figures  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    analog = read_figures((folder / "run.log").read_text(), ["analog_uw"])["analog_uw"]
    logic_dir = folder / "logic"
    logic_dir.mkdir(exist_ok=True)
    done = subprocess.run(["sh", "flow/logic_power.sh"], env=dict(os.environ, SIGNOFF_DIR=str(logic_dir)),
                          capture_output=True, text=True)
    (logic_dir / "logic_power.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasureError(f"flow/logic_power.sh failed (exit {done.returncode}); see {logic_dir / 'logic_power.log'}")
    logic = read_figures(done.stdout, ["logic_uw"])["logic_uw"]
    print(f"logic_uw = {logic:.6g}")
    print(f"total_uw = {analog + logic:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as err:
        print(f"ERROR: {err}", file=sys.stderr)
        sys.exit(1)
