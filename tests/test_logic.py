# ============================================================================
# test_logic.py      Logic benches in Icarus, one test a run
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tb"))

import run_benches  # noqa: E402

# Checks that fail, kept as listed misses: run, start of the check text, reason
KNOWN_MISSES = {}


class KnownMiss(Exception):
    pass


def cases():
    for name in run_benches.BENCHES:
        reasons = sorted({reason for (run, _), reason in KNOWN_MISSES.items() if run == name})
        if reasons:
            yield pytest.param(name, marks=pytest.mark.xfail(raises=KnownMiss, strict=True,
                                                              reason="; ".join(reasons)))
        else:
            yield name


@pytest.mark.parametrize("name", list(cases()))
def test_bench(name, tmp_path):
    result = run_benches.run_bench(name, tmp_path)
    assert result.compiled, result.compile_log
    assert result.summary is not None, "no tally line\n" + result.output
    assert result.complete, "tally does not match the check lines\n" + result.output
    assert result.passes or result.failures, "no check lines\n" + result.output

    if name == "reset_bench":
        assert result.unknown_outputs == 0, result.output
    if "+case=cold" in run_benches.BENCHES[name][1]:
        assert result.held and not result.not_held, "\n".join(result.not_held) + "\n" + result.output

    # A listed run must fail its listed checks and nothing else.
    listed = [start for (run, start) in KNOWN_MISSES if run == name]
    unexpected = [text for text in result.failures if not any(text.startswith(start) for start in listed)]
    assert not unexpected, "\n".join(unexpected)
    if result.failures:
        raise KnownMiss("\n".join(result.failures))
