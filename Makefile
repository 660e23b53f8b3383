PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run

.PHONY: test logic lock blocks dco bias cml_buf cml_div tspc_div bbpd signoff clean

test:
	$(PYTHON) -m pytest -q tests

logic:
	bash tb/loop_filter/run.sh $(RUN)/logic loop_filter
	bash tb/loop_filter/run.sh $(RUN)/logic lock_logic

lock:
	signoff sim signoff/pll.toml lock --corner $(CORNER)

blocks: dco bias cml_buf cml_div tspc_div bbpd

dco:
	$(PYTHON) benches/dco/sweep.py --run-dir $(RUN)/dco --corner $(CORNER)

bias:
	$(PYTHON) benches/bias/run_bias.py $(RUN)/bias

cml_buf:
	$(PYTHON) benches/cml_buf/run_cml_buf.py $(RUN)/cml_buf

cml_div:
	$(PYTHON) benches/cml_div/phases_bench.py --run $(RUN)/cml_div --corner $(CORNER)

tspc_div:
	bash benches/tspc_div/sweep.sh $(RUN)/tspc_div

bbpd:
	$(PYTHON) benches/bbpd/bbpd_bench.py --run $(RUN)/bbpd --corner $(CORNER)

signoff:
	signoff run signoff/pll.toml

clean:
	rm -rf build
