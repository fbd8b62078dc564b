# forge-inversion: two commands do all set-up on a fresh machine.
#   make run    the main job on the embedded default (dfxtp_1, tt, 25 C) into out/
#   make test   every test, the list of unmet figures, "N passed, N failed"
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

clean:
	$(MAKE) -C ext clean
	rm -rf build

.PHONY: all deps ext run test clean
