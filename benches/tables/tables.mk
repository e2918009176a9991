tables:
	$(PYTHON) -m spenra.tables all

tables-gmid:
	$(PYTHON) -m spenra.tables gmid

tables-comparator:
	$(PYTHON) -m spenra.tables comparator

tables-test:
	$(PYTHON) -m pytest tests/test_tables.py

.PHONY: tables tables-gmid tables-comparator tables-test
