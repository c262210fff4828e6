# MUDSIT: sizing tables, logic builds, layout and tests
PYTHON ?= python3
BUILD := build

.PHONY: all test sizing clean

all: sizing rtl layout model

include sizing/gmid.mk
include sizing/delay.mk
include rtl/rtl.mk
include layout/layout.mk
include bench/crossed.mk
include bench/accuracy.mk
include model/model.mk
include bench/powerup.mk
include bench/jitter.mk
include bench/population.mk

sizing: sizing-gmid sizing-delay

test: rtl model
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf $(BUILD)
