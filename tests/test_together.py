import pytest

from tools.together import together


def test_results_keep_the_order_given():
    assert together([lambda k=k: k * k for k in range(7)], workers=3) == [k * k for k in range(7)]


def test_the_first_failure_in_order_is_raised_after_all_have_run():
    ran = []

    def call(k):
        ran.append(k)
        if k in (2, 4):
            raise ValueError(f"call {k}")
        return k

    with pytest.raises(ValueError, match="call 2"):
        together([lambda k=k: call(k) for k in range(6)], workers=2)
    assert sorted(ran) == list(range(6))


def test_an_exit_in_a_call_reaches_the_caller():
    with pytest.raises(SystemExit):
        together([lambda: 1, lambda: exec("raise SystemExit('stop')")])
