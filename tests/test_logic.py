import pytest

from ensub.logic import ExpressionError, evaluate


@pytest.mark.parametrize("text, values, expected", [
    ("(!A)", {"A": 0}, True),
    ("(!A)", {"A": 1}, False),
    ("(TE')", {"TE": 1}, False),
    ("(TE')", {"TE": 0}, True),
    ("(TE_B)", {"TE_B": 1}, True),
    ("A&!TE_B", {"A": 1, "TE_B": 0}, True),
    ("A&!TE_B", {"A": 1, "TE_B": 1}, False),
    ("A&!TE_B", {"A": 0, "TE_B": 0}, False),
])
def test_expressions(text, values, expected):
    assert evaluate(text, values) == expected


@pytest.mark.parametrize("text", [
    "A&", "A $ TE", "(A))", "A|&TE",
    "A&(TE",
])
def test_garbled_expression_raises(text):
    with pytest.raises(ExpressionError):
        evaluate(text, {"A": 1, "TE": 1})
