# Sizing tables

PYTHON ?= python3

.PHONY: tables
tables:
	$(PYTHON) make_tables.py --out tables
