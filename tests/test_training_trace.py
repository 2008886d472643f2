# =============================================================================
# test_training_trace.py  trim trace reader
# =============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import training_trace  # noqa: E402

TEXT = """trace cycle 54 code 32 swap 0
trace cycle 91 code 31 swap 0
trace cycle 128 code 32 swap 1
trim_code = 31
final_state = 5
"""


def test_trace_known_answer():
    assert training_trace.read_trace(TEXT) == [(54, 32, 0), (91, 31, 0), (128, 32, 1)]
    assert training_trace.read_figure(TEXT, "trim_code") == 31


@pytest.mark.parametrize("text", [
    "",
    "trim_code = 31\n",
    "trace cycle 91 code 31 swap 0\ntrace cycle 54 code 32 swap 0\n",
    "trace cycle 54 code 64 swap 0\n",
])
def test_trace_refused(text):
    with pytest.raises(training_trace.TraceError):
        training_trace.read_trace(text)


def test_figure_missing_or_twice():
    with pytest.raises(training_trace.TraceError):
        training_trace.read_figure("final_state = 5\n", "trim_code")
    with pytest.raises(training_trace.TraceError):
        training_trace.read_figure("trim_code = 3\ntrim_code = 4\n", "trim_code")
