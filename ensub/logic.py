import re

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z_0-9]*|[!'&|*+()^]|[01])")


class ExpressionError(ValueError):
    pass


def tokens(text):
    position = 0
    found = []
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ExpressionError(f"cannot read Liberty expression {text!r} at {position}")
        found.append(match.group(1))
        position = match.end()
    return found


def evaluate(text, values):
    """Value of a Liberty boolean expression (! ' & * | + ^, juxtaposition is AND)."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        if position >= len(items):
            raise ExpressionError(f"expression {text!r} ends early")
        position += 1
        return items[position - 1]

    def primary():
        token = peek()
        if token is None:
            raise ExpressionError(f"expression {text!r} ends early")
        take()
        if token == "!":
            value = not primary()
        elif token == "(":
            value = disjunction()
            if take() != ")":
                raise ExpressionError(f"unbalanced parentheses in {text!r}")
        elif token in ("0", "1"):
            value = token == "1"
        elif token[0].isalpha() or token[0] == "_":
            if token not in values:
                raise ExpressionError(f"{token} has no value in {text!r}")
            value = bool(values[token])
        else:
            raise ExpressionError(f"unexpected {token!r} in {text!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    def conjunction():
        value = primary()
        while peek() is not None and peek() not in ("|", "+", ")", "^"):
            if peek() in ("&", "*"):
                take()
            value = primary() and value
        return value

    def disjunction():
        value = conjunction()
        while peek() in ("|", "+", "^"):
            operator = take()
            right = conjunction()
            value = (value != right) if operator == "^" else (value or right)
        return value

    result = disjunction()
    if position != len(items):
        raise ExpressionError(f"trailing tokens in {text!r}")
    return result


def names(text):
    return sorted({t for t in tokens(text) if t[0].isalpha() or t[0] == "_"})
