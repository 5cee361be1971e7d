# ----------------------------------------------------------------------
# Makefile   arrsteer benches, tests and sign-off
# ----------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/arrsteer.toml
CORNER  ?= tt
PIPPKGS := numpy scipy scikit-rf matplotlib pytest

.PHONY: setup test sparams signoff trim func settle idd stb startup \
        cv hybrid dac buf bias blocks crossings datasheet clean

#==== set-up ============================================================

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PIPPKGS)
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is not installed"; exit 1; }

#==== main job and tests ================================================

sparams: setup
	signoff sim $(CONFIG) sp --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

#==== row benches, one corner ===========================================

trim func settle idd stb startup: setup
	signoff sim $(CONFIG) $@ --corner $(CORNER)

#==== block benches, every corner =======================================

cv hybrid dac buf bias: setup
	for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) $@ --corner $$corner || exit 1; done

blocks: cv hybrid dac buf bias

clean:
	rm -rf build
