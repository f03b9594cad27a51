def table(header, rows):
    """A markdown table: the header, its rule and one line a row."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def failure_section(found):
    """A Failures section of one bullet a failure, or nothing when there is none."""
    return ["## Failures", ""] + [f"- {failure}" for failure in found] + [""] if found else []
