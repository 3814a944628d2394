import io
import re
import sys
from pathlib import Path

import pytest
from docutils.core import publish_doctree

ROOT = Path(__file__).resolve().parent.parent
DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))
MESSAGE = re.compile(r"^(?P<source>[^\n]*?):(?P<line>\d+): \((?P<kind>[A-Z]+)/(?P<level>\d)\) (?P<text>.*)$", re.MULTILINE)


def problems(path, name):
    """Every docutils message of level warning or above in one document, as 'file:line: (KIND/level) text'."""
    stream = io.StringIO()
    publish_doctree(Path(path).read_text(encoding="utf-8"), source_path=name,
                    settings_overrides={"report_level": 2, "halt_level": 5, "warning_stream": stream})
    text = stream.getvalue()
    found = [match.group(0) for match in MESSAGE.finditer(text) if int(match["level"]) >= 2]

    # anything on the stream that is not a message docutils formats as expected still fails
    if text.strip() and not found:
        found = [f"{name}: unparsed docutils output: {text.strip()}"]
    return found


def test_the_documents_are_found():
    assert "integrator.rst" in [path.name for path in DOCUMENTS]


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_document_parses_without_warnings(path):
    found = problems(path, str(path.relative_to(ROOT)))
    assert not found, "\n".join(found)


# the check itself

def write(tmp_path, text):
    path = tmp_path / "broken.rst"
    path.write_text(text)
    return path


def test_a_malformed_table_fails_naming_file_and_line(tmp_path):
    path = write(tmp_path, "Title\n=====\n\nText.\n\n===  ===\na    b\nlong cell  c\n===  ===\n")
    found = problems(path, "doc/broken.rst")
    assert found == ["doc/broken.rst:8: (ERROR/3) Malformed table."]


def test_a_warning_fails(tmp_path):
    path = write(tmp_path, "Title text\n=====\n\nText.\n")
    assert problems(path, "doc/broken.rst") == ["doc/broken.rst:2: (WARNING/2) Title underline too short."]


def test_an_info_message_passes(tmp_path):
    # two sections of one title give a level 1 message, just under the limit
    path = write(tmp_path, "Title\n=====\n\nPart\n----\n\nText.\n\nPart\n----\n\nMore.\n")
    assert problems(path, "doc/broken.rst") == []


def test_a_clean_document_passes(tmp_path):
    path = write(tmp_path, "Title\n=====\n\n====  ====\nport  use\n====  ====\na     b\n====  ====\n")
    assert problems(path, "doc/broken.rst") == []


def test_a_missing_document_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "none.rst", "doc/none.rst")


def test_output_in_an_unknown_form_fails(tmp_path, monkeypatch):
    def speaks_otherwise(source, source_path, settings_overrides):
        settings_overrides["warning_stream"].write("something went wrong\n")

    monkeypatch.setattr(sys.modules[__name__], "publish_doctree", speaks_otherwise)
    found = problems(write(tmp_path, "Title\n=====\n"), "doc/broken.rst")
    assert found == ["doc/broken.rst: unparsed docutils output: something went wrong"]
