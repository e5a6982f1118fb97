# ------------------------------------------------------------
# test_make.py  kit checks of the make targets
# ------------------------------------------------------------
import os
import subprocess

ROOT = os.path.join(os.path.dirname(__file__), "..")


def run_make(*arguments, environment):
    return subprocess.run(["make", "--no-print-directory", "-C", ROOT, *arguments],
                          capture_output=True, text=True, env=environment)


def test_typ_without_pdk_root_stops():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_make("typ", environment=environment)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_typ_with_unknown_kit_stops():
    result = run_make("typ", "PDK=nokit", environment=dict(os.environ))
    assert result.returncode != 0
    assert "kit nokit not found" in result.stderr
