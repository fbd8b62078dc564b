# forge-inversion: two commands do all set-up on a fresh machine.
#   make run    the main job on the embedded default (dfxtp_1, tt, 25 C) into out/
#   make test   every test, the list of unmet figures, "N passed, N failed"
#   make release1 OUT=DIR   the full release-1 set (the first cells, every
#               sky130A corner row; not part of make test, which runs a sample)
OUT ?= out

all: ext

deps:
	tools/install-deps

ext: deps
	$(MAKE) -C ext

run: ext
	bin/forge-inversion run -out $(OUT)

test: ext
	tools/test.sh

release1: ext
	bin/forge-inversion characterise -cells etc/first-cells.txt -corners all -out $(OUT)

clean:
	$(MAKE) -C ext clean
	rm -rf build

.PHONY: all deps ext run test release1 clean
