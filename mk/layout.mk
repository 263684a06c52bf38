layout_root := $(patsubst %/mk/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PYTHON_EXE ?= python3

.PHONY: layout layout-image

layout:
	cd $(layout_root) && $(PYTHON_EXE) layout/ring.py

layout-image: layout
	cd $(layout_root) && $(PYTHON_EXE) layout/render.py build/gds/catro_ring.gds doc/ring_layout.png
