PYTHON ?= .venv/bin/python
tables:
	$(PYTHON) -m ramix.gmid tables
.PHONY: tables
