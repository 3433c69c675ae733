"""Report provenance: the command and commit, and no rewrite without a new figure"""

import subprocess

from warmvt.report import provenance


def git(folder, *words):
    subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)


def test_commit_ignores_the_reports_but_not_the_code(tmp_path, monkeypatch):
    git(tmp_path, "init", "-q")
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "unseen.md").write_text("old\n")
    (tmp_path / "code.py").write_text("x = 1\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=warmvt", "-c", "user.email=warmvt@localhost", "commit", "-q", "-m", "one")
    monkeypatch.chdir(tmp_path)
    clean = provenance.commit()
    print(clean)
    assert clean.startswith("commit ") and "local changes" not in clean
    (tmp_path / "reports" / "unseen.md").write_text("new\n")
    assert provenance.commit() == clean
    (tmp_path / "code.py").write_text("x = 2\n")
    assert provenance.commit() == clean + " with local changes"


def test_outside_a_repository(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert provenance.commit() == "no git commit"


def test_same_figures_keep_the_file_and_new_ones_rewrite_it(tmp_path):
    path = tmp_path / "report.md"
    assert provenance.write(path, "python -m warmvt unseen", "\n# Unseen\n\n1.00 %\n")
    first = path.read_text()
    assert first.splitlines()[0].startswith("Made by `python -m warmvt unseen` at ")
    assert not provenance.write(path, "python -m warmvt unseen", "\n# Unseen\n\n1.00 %\n")
    assert path.read_text() == first
    assert provenance.write(path, "python -m warmvt unseen", "\n# Unseen\n\n1.01 %\n")
    assert path.read_text().endswith("1.01 %\n")
