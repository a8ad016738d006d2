"""The commit a record is made at, for the generated records' first lines (tools/record_*.py)."""
import subprocess


def head():
    """'COMMIT' or 'COMMIT with uncommitted changes' (tracked files only), from git in the cwd."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes" if dirty else "")
