# CI on the distribution's Python

With PATH holding only the system directories, `python3` is the distribution's interpreter (3.13 on Debian 13). Its pip refuses to install into it (externally managed environment), so `make deps` stopped at once and `.ci/run` failed before the first test. It passed before only where another Python, with a writable site folder, stood first in PATH.

Every target that runs Python now makes a virtual environment in `build/venv` with the `python3` that `.ci/tools` checked, installs numpy, pytest and KLayout's Python module into it, and puts its `bin/` first in PATH. The command benches that `signoff` starts as `python3 -m ...` run in it too, and so does the layout script, which used `$PYTHON_EXE` before. The two interpreters draw the same core and bank (KLayout's LayoutDiff finds no difference). `.ci/tools` makes a throwaway environment with pip to show that the venv module is there, and installs Debian's python3-venv with apt where it is not. `.ci/run` passes on a clean clone with an empty HOME and `PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin` (see the review table for the run).
