# MUDSIT: sizing tables, logic builds and tests
PYTHON ?= python3
BUILD := build

.PHONY: all test sizing clean

all: sizing rtl

include sizing/gmid.mk
include sizing/delay.mk
include rtl/rtl.mk
include bench/accuracy.mk

sizing: sizing-gmid sizing-delay

test: rtl
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)
