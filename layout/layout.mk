.PHONY: layout layout-picture

# KLayout's Python, which has klayout.db and the kit's PCell library
define check_python_exe
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set: it must name KLayout's Python (with klayout.db)" >&2; exit 1; }
endef

# the kit's PCell library writes fixed files under TMPDIR, so every run gets its own
layout:
	$(check_python_exe)
	mkdir -p build/layout
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/lna_core.py build/layout/lna_core.gds; \
	status=$$?; rm -rf $$tmp; exit $$status

layout-picture: layout
	$(check_python_exe)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/picture.py build/layout/lna_core.gds doc/lna_core_layout.png; \
	status=$$?; rm -rf $$tmp; exit $$status
