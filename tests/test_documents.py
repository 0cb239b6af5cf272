# Document links, file names and cited runs

import os
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "documents"
SKIPPED_FOLDERS = {".git", ".venv", "build", "__pycache__", ".pytest_cache"}
EXTENSIONS = ("sp", "py", "sv", "rst", "md", "txt", "png", "tcl", "mk", "sdc", "toml", "json", "spice", "log", "npz",
              "sh", "patch", "cfg", "spiceinit")
# sources that may name a file that a run writes
WRITERS = ("Makefile", "benches", "scripts", "measure", "linkmodel", "flow", "signoff")
RUN_WORDS = re.compile(r"\b(run|runs|ran|sim|clone|CI|crossed|bench|benches|logs)\b")
COMMIT = re.compile(r"(?<![\w/.-])[0-9a-f]{7}(?![\w-])")
PATH_TOKEN = re.compile(r"[\w$.-]*(?:/[\w.*-]*)*\.(?:" + "|".join(EXTENSIONS) + r")(?![\w])|(?<![\w$/.-])[\w.-]+/[\w./-]*")


def tree_files(root):
    # every file below the root that is not a run's output or a cache
    files = set()
    for folder, subfolders, names in os.walk(root):
        subfolders[:] = [name for name in subfolders if name not in SKIPPED_FOLDERS]
        for name in names:
            files.add(Path(folder, name).relative_to(root).as_posix())
    return files


def documents(root):
    pages = [root / "README.md"] + sorted((root / "doc").rglob("*.rst")) + sorted((root / "doc").glob("*.txt"))
    return [page for page in pages if page.is_file()]


def sentences(text):
    flat = re.sub(r"\s+", " ", text)
    return re.split(r"(?<=[.;:!?])\s+(?=[A-Z`(*|])|\s[|*]\s|\s-\s", flat)


def cited_runs(text):
    # a commit named in a sentence that speaks of a run is a cited run
    found = set()
    for sentence in sentences(text):
        if RUN_WORDS.search(sentence):
            found.update(COMMIT.findall(sentence))
    return found


def recorded_runs(root):
    record = root / "doc" / "runs.rst"
    if not record.is_file():
        raise AssertionError(f"{record} is missing")
    commits = set()
    for line in record.read_text().splitlines():
        match = re.match(r"^   \* - (?:``)?([0-9a-f]{7})(?:``)?\s*$", line)
        if match:
            commits.add(match.group(1))
    if not commits:
        raise AssertionError(f"{record} holds no row of a run")
    return commits


def named_files(text):
    names = set()
    for token in PATH_TOKEN.findall(text):
        token = token.lstrip("(`'*").rstrip(".,;:()`'*")
        if not token.rstrip("/") or "://" in token or token.startswith(("$", "..", "~")) or "*" in token:
            continue
        names.add(token)
    return names


def written_by_a_run(name, written):
    # a run's output is named in its writer whole, by its stem or as an f-string prefix
    stem = name.rsplit(".", 1)[0]
    prefix = stem[:stem.rfind("_") + 1]
    return name in written or stem in written or bool(prefix) and prefix + "{" in written


def writer_texts(root, files):
    texts = []
    for name in sorted(files):
        if name.split("/")[0] in WRITERS and name.endswith((".py", ".sh", ".tcl", ".toml", ".sv", ".mk")) \
                or name == "Makefile":
            texts.append((root / name).read_text(errors="replace"))
    return "\n".join(texts)


def missing_files(root):
    files = tree_files(root)
    folders = {str(Path(name).parent.as_posix()) for name in files}
    folders |= {"/".join(name.split("/")[:depth]) for name in files for depth in range(1, name.count("/") + 1)}
    basenames = {name.split("/")[-1] for name in files}
    top = {name.split("/")[0] for name in files if "/" in name}
    written = writer_texts(root, files)
    missing = []
    for page in documents(root):
        here = page.parent.relative_to(root).as_posix()
        for token in sorted(named_files(page.read_text())):
            name = token.rstrip("/")
            head = name.split("/")[0]
            if token.endswith("/") and "/" not in name:
                present = name in {folder.split("/")[-1] for folder in folders}
            elif "/" in name and (head in top | {".ci"} or f"{here}/{head}" in folders):
                present = any(path in files or path in folders for path in (name, f"{here}/{name}"))
            elif "/" in name and head == "build":
                folder = name.split("/")[1]
                present = f"build/{folder}" in written or f'"build" / "{folder}"' in written
            elif "/" in name:
                continue
            else:
                present = name in basenames or written_by_a_run(name, written)
            if not present:
                missing.append(f"{page.relative_to(root)} names {name}")
    return missing


def unrecorded_runs(root):
    recorded = recorded_runs(root)
    return [f"{page.relative_to(root)} cites a run of {commit}" for page in documents(root)
            for commit in sorted(cited_runs(page.read_text())) if commit not in recorded]


def unreached_pages(root):
    reachable = (root / "README.md").read_text() + (root / "doc" / "datasheet.rst").read_text()
    pages = [page for page in documents(root) if page.parent.name == "doc" and page.name != "datasheet.rst"]
    return [str(page.relative_to(root)) for page in pages if page.name not in reachable]


def test_every_named_file_is_in_the_tree():
    print("reading", ", ".join(page.name for page in documents(ROOT)))
    assert missing_files(ROOT) == []


def test_every_cited_run_is_recorded():
    assert unrecorded_runs(ROOT) == []


def test_every_page_is_reached_from_the_readme_or_the_datasheet():
    assert unreached_pages(ROOT) == []


def test_readme_opens_with_the_design_and_its_results():
    text = (ROOT / "README.md").read_text()
    headings = re.findall(r"^## (.+)$", text, flags=re.M)
    print("README headings:", headings)
    assert len(text) < 15000
    assert headings[:2] == ["Block diagram", "Results"]


@pytest.fixture()
def broken_tree(tmp_path):
    # a small tree with one page that names a missing file and cites an unrecorded run
    (tmp_path / "doc").mkdir()
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "bias.sp").write_text("* bias\n")
    for name in ("README.md", "doc/runs.rst", "doc/datasheet.rst", "doc/results.rst"):
        (tmp_path / name).write_text((CASES / name.replace("/", "_")).read_text())
    return tmp_path


def test_a_page_naming_a_missing_file_fails(broken_tree):
    missing = missing_files(broken_tree)
    print("missing:", missing)
    assert missing == ["doc/results.rst names circuits/absent_cell.sp"]


def test_a_page_citing_an_unrecorded_run_fails(broken_tree):
    unrecorded = unrecorded_runs(broken_tree)
    print("unrecorded:", unrecorded)
    assert unrecorded == ["doc/results.rst cites a run of 0badc0d"]


def test_a_page_reached_from_nowhere_fails(broken_tree):
    (broken_tree / "doc" / "orphan.rst").write_text("Orphan\n======\n")
    assert unreached_pages(broken_tree) == ["doc/orphan.rst"]


def test_a_missing_run_record_fails(broken_tree):
    (broken_tree / "doc" / "runs.rst").unlink()
    with pytest.raises(AssertionError, match="runs.rst is missing"):
        unrecorded_runs(broken_tree)
