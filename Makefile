PYTHON ?= python3
VENV := .venv
KIT := sky130A
OUT := build
JOBS ?= $(shell nproc)
LUT_JOBS ?= 3

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all views primitives lut size test signoff venv clean

SOURCES := $(shell find empsize -name '*.py' -o -name '*.toml' -o -name '*.j2')

all: $(OUT)/cgmbias/cgmbias.gds $(OUT)/fcota/fcota.gds $(OUT)/ihp-sg13g2/cgmbias/cgmbias.spice \
	$(OUT)/ihp-sg13g2/fcota/fcota.spice

# BUILD
$(OUT)/cgmbias/cgmbias.gds: designs/$(KIT)/cgmbias.toml $(SOURCES)
	$(PYTHON) -m empsize emit cgmbias --kit $(KIT) --out $(OUT)/cgmbias

$(OUT)/fcota/fcota.gds: designs/$(KIT)/fcota.toml designs/$(KIT)/cgmbias.toml $(SOURCES)
	$(PYTHON) -m empsize emit fcota --kit $(KIT) --out $(OUT)/fcota

# SG13G2: netlists alone until its layout is drawn
$(OUT)/ihp-sg13g2/cgmbias/cgmbias.spice: designs/ihp-sg13g2/cgmbias.toml $(SOURCES)
	$(PYTHON) -m empsize emit cgmbias --kit ihp-sg13g2 --out $(OUT)/ihp-sg13g2/cgmbias --netlist-only

$(OUT)/ihp-sg13g2/fcota/fcota.spice: designs/ihp-sg13g2/fcota.toml designs/ihp-sg13g2/cgmbias.toml $(SOURCES)
	$(PYTHON) -m empsize emit fcota --kit ihp-sg13g2 --out $(OUT)/ihp-sg13g2/fcota --netlist-only

views: all
	mkdir -p views/$(KIT)
	cp $(OUT)/cgmbias/cgmbias.spice $(OUT)/cgmbias/cgmbias.lef $(OUT)/fcota/fcota.spice $(OUT)/fcota/fcota.lef views/$(KIT)/
	mkdir -p views/ihp-sg13g2
	cp $(OUT)/ihp-sg13g2/cgmbias/cgmbias.spice $(OUT)/ihp-sg13g2/fcota/fcota.spice views/ihp-sg13g2/

primitives:
	$(PYTHON) -m empsize.layout.testcells $(OUT)/primitives

# TRANSISTOR TABLES (outside CI)
lut: venv
	$(PYTHON) -m empsize lut --kit sky130A --dev nfet_01v8 --jobs $(LUT_JOBS)
	$(PYTHON) -m empsize lut --kit sky130A --dev pfet_01v8 --jobs $(LUT_JOBS)
	$(PYTHON) -m empsize lut --kit ihp-sg13g2 --dev sg13_lv_nmos --jobs $(LUT_JOBS)
	$(PYTHON) -m empsize lut --kit ihp-sg13g2 --dev sg13_lv_pmos --jobs $(LUT_JOBS)
	$(PYTHON) -m empsize.gmid plot

# DESIGN POINT (outside CI, from the tables of make lut)
size: venv
	$(PYTHON) -m empsize size fcota --kit $(KIT) --spec specs/fcota.toml

# SET-UP, TESTS AND SIGN-OFF
venv: $(VENV)/ready $(VENV)/bin/empsize

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# The empsize command and 'import empsize' reach this clone's package from any folder; the project itself is not
# installed in the environment. The .pth entry comes after the current folder on sys.path, so 'python3 -m empsize'
# in a patched copy still runs the copy.
$(VENV)/bin/empsize: $(VENV)/ready
	printf '#!%s\nimport sys\nsys.path.insert(0, "%s")\nfrom empsize.cli import main\nsys.exit(main())\n' \
		"$(CURDIR)/$(VENV)/bin/python" "$(CURDIR)" > $@
	chmod +x $@
	echo "$(CURDIR)" > "$$($(VENV)/bin/python -c 'import sysconfig; print(sysconfig.get_paths()["purelib"])')/empsize-clone.pth"

test: venv
	$(PYTHON) -m pytest -q tests

signoff: venv all
	signoff run -j $(JOBS) signoff/fcota.toml
	signoff run -j $(JOBS) signoff/fcota_sg13g2.toml

clean:
	rm -rf $(OUT)
