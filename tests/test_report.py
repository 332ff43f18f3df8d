# Generated parts of documents
import pytest

from nibblemux import report

BEGIN, END = "<!-- begin -->", "<!-- end -->"


def test_part_is_replaced(tmp_path):
    path = tmp_path / "README.md"
    path.write_text(f"# Title\n\n{BEGIN}\nold\n{END}\n\nafter\n")
    report.replace_generated(path, BEGIN, END, f"{BEGIN}\nnew\n{END}")
    print(path.read_text())
    assert path.read_text() == f"# Title\n\n{BEGIN}\nnew\n{END}\n\nafter\n"


@pytest.mark.parametrize("content", ["no markers\n", f"{END}\n{BEGIN}\n", f"{BEGIN}\n{END}\n{BEGIN}\n", f"{BEGIN}\n"])
def test_document_without_one_part_fails_and_stays(tmp_path, content):
    path = tmp_path / "README.md"
    path.write_text(content)
    with pytest.raises(report.ReportError):
        report.replace_generated(path, BEGIN, END, "text")
    assert path.read_text() == content


def test_missing_document_fails(tmp_path):
    with pytest.raises(report.ReportError, match="cannot read"):
        report.replace_generated(tmp_path / "absent.md", BEGIN, END, "text")
