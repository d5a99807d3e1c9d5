# Tools and paths, in one place. Everything else in the Makefile is relative to the repo.
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout
PY      := .venv/bin/python
KLAYOUT := klayout -zz
NPROC   := $(shell nproc)
KLTMP    = TMPDIR=$$(mktemp -d /tmp/afcml.XXXXXX)   # the kit PCell library writes into $$TMPDIR: one per job
# every Python of the flow with one hash seed: nothing that orders by set iteration differs
# between runs (the extracted netlists are made canonical in afcml/pex.py for the same reason)
export PYTHONHASHSEED := 0
export OMP_WAIT_POLICY := passive   # ngspice: the kit OSDI models spin-wait otherwise (afcml/sim.py)
# $(call commas,a b c) -> a,b,c (command lines that take comma lists)
empty :=
comma := ,
commas = $(subst $(empty) $(empty),$(comma),$(strip $(1)))
