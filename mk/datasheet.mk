# datasheet plots and figures

.PHONY: datasheet

# Reads the folder that signoff run signoff/kawa_boost.toml leaves, and fails
# where a run is missing or a log or raw file cannot be read.
datasheet:
	$(PYTHON) meas/datasheet.py build/signoff/kawa_boost --output doc
