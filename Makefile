# ==============================================================================
# Makefile    build, tests and sign-off of linredox
# ==============================================================================

SHELL   := /bin/bash
CONFIG  := signoff/linredox.toml
TCLSH   ?= tclsh

.PHONY: all logic test unit signoff pending check demo clean

all: logic

include rtl/logic.mk

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

unit:
	$(TCLSH) tests/run.tcl

test: all unit

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The open items are printed whatever the verdict.
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

demo: all
	signoff sim $(CONFIG) conversion --corner tt --samples 0

clean:
	rm -rf build
