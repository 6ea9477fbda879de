"""Input states of the middle cell: an Euler circuit through all 56 ordered transitions between its 8 states."""

STATES = 8


def bits(state):
    """A, B and CI of a state written as ABC."""
    return state >> 2 & 1, state >> 1 & 1, state & 1


def label(state):
    return "".join(str(bit) for bit in bits(state))


def full_adder(a, b, ci):
    return a ^ b ^ ci, (a & b) | (a & ci) | (b & ci)


def euler_walk(start=0):
    """57 states that take every ordered pair of distinct states once (Hierholzer's algorithm)."""
    unused = {state: [other for other in reversed(range(STATES)) if other != state] for state in range(STATES)}
    stack, walk = [start], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def carry_transitions(states):
    """Vectors whose carry delay counts: the new state propagates (A differs from B), CI changes and so CO.

    Each entry is (vector index, True for a rising CO). Any other CI edge leaves CO to A and B, and
    from 001 to 110 CI even falls while CO rises."""
    found = []
    for index in range(1, len(states)):
        a, b, ci = bits(states[index])
        old_a, old_b, old_ci = bits(states[index - 1])
        old_co = full_adder(old_a, old_b, old_ci)[1]
        co = full_adder(a, b, ci)[1]
        if a != b and ci != old_ci and co != old_co:
            found.append((index, bool(co)))
    return found
