.PHONY: main test netlists signoff

main:
	signoff sim signoff/dial.toml main --corner tt

test:
	python3 -m pytest -q tests

netlists:
	python3 tools/check_netlists.py ip

signoff:
	signoff run signoff/dial.toml
