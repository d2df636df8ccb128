from .cells import Group, ParameterError


def centroid_pattern(rows: int, columns: int, groups: tuple[Group, ...]) -> dict[tuple[int, int], str]:
    """Assign every (column, row) of the active grid to a group, in point-symmetric pairs."""
    total = rows * columns
    if sum(g.units for g in groups) != total:
        raise ParameterError("group units do not fill the grid")
    left = {g.name: g.units for g in groups}
    placed = {g.name: 0 for g in groups}
    pattern = {}

    if total % 2:
        odd = [g.name for g in groups if g.units % 2]
        if len(odd) != 1:
            raise ParameterError("an odd grid needs exactly one group with an odd count")
        pattern[(columns // 2, rows // 2)] = odd[0]
        left[odd[0]] -= 1

    # error diffusion over the lower half, each unit paired with its mirror
    for step, index in enumerate(range(total // 2)):
        row, column = divmod(index, columns)
        due = {name: 2 * (step + 1) * units / (total - total % 2) - placed[name]
               for name, units in ((g.name, left[g.name] + placed[g.name]) for g in groups)}
        choice = max((name for name in due if left[name] >= 2), key=lambda name: (due[name], -list(due).index(name)))
        pattern[(column, row)] = choice
        pattern[(columns - 1 - column, rows - 1 - row)] = choice
        left[choice] -= 2
        placed[choice] += 2
    return pattern
