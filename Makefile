PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run

.PHONY: test logic lock lock-behavioural signoff clean

test:
	$(PYTHON) -m pytest -q tests

logic:
	bash tb/loop_filter/run.sh $(RUN)/logic loop_filter
	bash tb/loop_filter/run.sh $(RUN)/logic lock_logic

lock:
	signoff sim signoff/pll.toml lock --corner $(CORNER)

signoff:
	signoff run signoff/pll.toml

clean:
	rm -rf build
