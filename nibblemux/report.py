# Generated parts of documents
import csv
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


def read_table(path, header):
    """The leading comment lines of a generated CSV file and its rows, each with its line number."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ReportError(f"{path}: no such file; make corners writes it")
    except OSError as error:
        raise ReportError(f"{path}: cannot read it ({error.strerror})")
    comments = []
    while lines and lines[0].startswith("#"):
        comments.append(lines.pop(0).lstrip("#").strip())
    start = len(comments) + 1
    if not lines or next(csv.reader([lines[0]])) != list(header):
        raise ReportError(f"{path}:{start}: the header is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start + 1):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        rows.append((number, dict(zip(header, (field.strip() for field in fields)))))
    if not rows:
        raise ReportError(f"{path} has no rows")
    return comments, rows
