# ----------------------------------------------------------------------------
# stamp.py    the commit that a record outside CI ran on
# ----------------------------------------------------------------------------

import subprocess


def commit():
    """The commit the run starts from, marked -dirty when the work tree differs from it."""
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True)
    return result.stdout.strip() or "unknown (git describe failed)"
