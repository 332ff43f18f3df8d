# Generated parts of documents
from pathlib import Path


class ReportError(Exception):
    pass


def replace_generated(path, begin, end, text):
    """Put text in place of the one part of a document between its begin and end markers, markers included."""
    path = Path(path)
    try:
        content = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")
    if content.count(begin) != 1 or content.count(end) != 1 or content.index(begin) > content.index(end):
        raise ReportError(f"{path} needs exactly one generated part between its markers")
    head, rest = content.split(begin)
    path.write_text(head + text + rest.split(end, 1)[1])
