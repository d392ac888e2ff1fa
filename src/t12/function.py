"""Boolean functions as Liberty writes them: parsed once, then evaluated or written as Verilog."""

import re

TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([01])|([!'^&*|+()]))")


class FunctionError(Exception):
    pass


def parse_function(text, pins=None):
    """Tree of a Liberty function: ("pin", name), ("const", bit), ("not", node) or (operator, [nodes])."""
    tokens = []
    position = 0
    while text[position:].strip():
        match = TOKEN.match(text, position)
        if not match:
            raise FunctionError(f"function '{text}': cannot read '{text[position:].strip()}'")
        tokens.append(next(word for word in match.groups() if word is not None))
        position = match.end()
    cursor = 0

    def peek():
        return tokens[cursor] if cursor < len(tokens) else None

    def take():
        nonlocal cursor
        cursor += 1
        return tokens[cursor - 1] if cursor <= len(tokens) else None

    def chain(operator, symbols, term, implicit=False):
        nodes = [term()]
        while True:
            if peek() in symbols:
                take()
            elif not (implicit and starts_operand(peek())):
                break
            nodes.append(term())
        return nodes[0] if len(nodes) == 1 else (operator, nodes)

    # Liberty binds ! and ' first, then ^, then &, then |; juxtaposition is &
    def or_terms():
        return chain("or", ("|", "+"), and_terms)

    def and_terms():
        return chain("and", ("&", "*"), xor_terms, implicit=True)

    def xor_terms():
        return chain("xor", ("^",), factor)

    def factor():
        if peek() == "!":
            take()
            return ("not", factor())
        node = operand()
        while peek() == "'":
            take()
            node = ("not", node)
        return node

    def operand():
        token = take()
        if token == "(":
            node = or_terms()
            if take() != ")":
                raise FunctionError(f"function '{text}': unbalanced parentheses")
            return node
        if token in ("0", "1"):
            return ("const", token)
        if token is None or not (token[0].isalpha() or token[0] == "_"):
            raise FunctionError(f"function '{text}': expected a pin, found {token or 'the end'}")
        if pins is not None and token not in pins:
            raise FunctionError(f"function '{text}': {token} is not an input of the cell")
        return ("pin", token)

    def starts_operand(token):
        return token is not None and token not in ("|", "+", "&", "*", "^", "'", ")")

    tree = or_terms()
    if peek() is not None:
        raise FunctionError(f"function '{text}': unexpected '{peek()}'")
    return tree


def verilog_expression(node, parent=None):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"1'b{node[1]}"
    if kind == "not":
        return "~" + verilog_expression(node[1], "not")

    # parenthesise every mixed operator: Verilog ranks & above ^, Liberty the reverse
    symbol = {"and": " & ", "xor": " ^ ", "or": " | "}[kind]
    text = symbol.join(verilog_expression(child, kind) for child in node[1])
    return text if parent in (None, kind) else f"({text})"


def verilog_function(text, pins=None):
    return verilog_expression(parse_function(text, pins))


def evaluate(node, values):
    """The value of a parsed function for {pin: 0 or 1}."""
    kind = node[0]
    if kind == "pin":
        return bool(values[node[1]])
    if kind == "const":
        return node[1] == "1"
    if kind == "not":
        return not evaluate(node[1], values)
    found = [evaluate(child, values) for child in node[1]]
    if kind == "and":
        return all(found)
    if kind == "or":
        return any(found)
    return sum(found) % 2 == 1


def pins_of(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    children = [node[1]] if node[0] == "not" else node[1]
    return set().union(*(pins_of(child) for child in children))
