from collections import deque

# touch steps of a corridor around its centre, widened in this order; None is the whole lattice
STEPS = (2, 4, 8, None)
MARGIN = 2


def ball(grid, net, centre, steps):
    """the shapes that may carry a net within a number of touch steps of a centre"""
    found = set(centre)
    if steps is None:
        return {i for i, e in enumerate(grid.elements) if net in e.candidates} | found
    frontier = list(centre)
    for _ in range(steps):
        following = []
        for i in frontier:
            for j in grid.neighbours[i]:
                if j not in found and net in grid.elements[j].candidates:
                    found.add(j)
                    following.append(j)
        frontier = following
    return found


def distances(grid, net, sources, within=None):
    """touch steps from a set of shapes to every shape that may carry the net, over the given
    shapes alone where they are given"""
    seen = {i: 0 for i in sources}
    queue = deque(sources)
    while queue:
        i = queue.popleft()
        for j in grid.neighbours[i]:
            if j not in seen and net in grid.elements[j].candidates and (within is None or j in within):
                seen[j] = seen[i] + 1
                queue.append(j)
    return seen


def join_radius(grid, net, pieces, pins):
    """the least number of steps around each piece at which the pieces meet on the empty lattice
    and one of them reaches a pin (pins empty: no pin is needed); None where they never do"""
    far = [distances(grid, net, piece) for piece in pieces]
    # the widest step of a spanning tree of the pieces, by the steps between them
    joined = {0}
    widest = 0
    while len(joined) < len(pieces):
        step, nearest = min((min((far[k].get(i, float("inf")) for i in pieces[m]), default=float("inf")), m)
                            for k in joined for m in range(len(pieces)) if m not in joined)
        if step == float("inf"):
            return None
        widest = max(widest, step)
        joined.add(nearest)
    # two balls of radius r meet when their centres are up to 2 r + 1 steps apart
    radius = max(0, -(-(widest - 1) // 2))
    if pins:
        reach = min((d.get(i, float("inf")) for d in far for i in pins), default=float("inf"))
        if reach == float("inf"):
            return None
        radius = max(radius, reach)
    return radius


def ladder(start):
    """the widths a corridor takes after its first, ending on the whole lattice"""
    return tuple(s for s in STEPS if s is None or s > start)
