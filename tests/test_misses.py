# Listed misses
import pytest

import conftest

CONFTEST = conftest.__file__


def suite(pytester, pending, body):
    pytester.makeini(f"[pytest]\nmiss_pending = pending\n")
    pytester.makefile("", pending=pending)
    pytester.makeconftest(open(CONFTEST).read().replace('pytest_plugins = ["pytester"]', ""))
    pytester.makepyfile(test_case=body)
    return pytester.runpytest("-p", "no:cacheprovider")


FAILING = "import pytest\n\n@pytest.mark.miss('slow_band')\ndef test_case():\n    assert 1 == 2\n"
PASSING = "import pytest\n\n@pytest.mark.miss('slow_band')\ndef test_case():\n    assert 1 == 1\n"
LISTED = "outputtanksizer:miss:slow_band     band 7 compresses at 20 mV\n"


def test_a_listed_miss_that_fails_is_an_expected_failure(pytester):
    suite(pytester, LISTED, FAILING).assert_outcomes(xfailed=1)


def test_a_listed_miss_that_passes_fails_the_suite(pytester):
    suite(pytester, LISTED, PASSING).assert_outcomes(failed=1)


def test_a_miss_that_the_list_does_not_hold_fails(pytester):
    # it fails at set-up, before the case runs
    result = suite(pytester, "outputtanksizer:miss:other_band   another case\n", FAILING)
    result.assert_outcomes(errors=1)
    result.stdout.fnmatch_lines(["*does not list*slow_band*"])


def test_the_wildcard_row_lists_no_miss(pytester):
    suite(pytester, "outputtanksizer:miss:*   a project test case that fails\n", FAILING).assert_outcomes(errors=1)


def test_a_row_without_a_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("outputtanksizer:miss:slow_band\n")
    with pytest.raises(pytest.UsageError, match="gives no reason"):
        conftest.listed_misses(tmp_path / "pending")


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(OSError):
        conftest.listed_misses(tmp_path / "pending")

