"""A generated block of a specification, between its marker lines, that a command writes and a make target copies in."""

from dataclasses import dataclass
from pathlib import Path


def value_text(value):
    """A value as a generated record writes it: five significant figures, lists inline."""
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    return f"{float(value):.5g}" if "e" not in f"{float(value):.5g}" else f"{float(value):.4e}"


@dataclass(frozen=True)
class Block:
    begin: str
    end: str
    what: str
    error: type

    def span(self, text):
        """(start, stop) of the block in text, its last newline included, or None."""
        if self.begin not in text:
            return None
        start = text.index(self.begin)
        if self.end not in text[start:]:
            raise self.error(f"the specification's generated {self.what} has no end marker")
        stop = text.index(self.end, start) + len(self.end)
        return start, stop + 1 if text[stop:stop + 1] == "\n" else stop

    def replace(self, text, block):
        """text with its block replaced by block, or block appended where there is none."""
        block = block.rstrip("\n") + "\n"
        span = self.span(text)
        if span is None:
            return text.rstrip("\n") + "\n\n" + block
        return text[:span[0]] + block + text[span[1]:]

    def committed(self, text):
        span = self.span(text)
        return None if span is None else text[span[0]:span[1]]

    def refresh(self, spec_path, record_path):
        """Copy a written block into the specification, in place of its generated one."""
        spec_path, record_path = Path(spec_path), Path(record_path)
        block = record_path.read_text()
        if not block.startswith(self.begin) or not block.rstrip("\n").endswith(self.end):
            raise self.error(f"{record_path} is not a whole {self.what}")
        spec_path.write_text(self.replace(spec_path.read_text(), block))
