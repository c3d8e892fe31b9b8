# known-answer cases for tests/test_makefile.py; make -n only, nothing here runs

.PHONY: layout built unbuilt late plain nested looped missing garbled

layout:
	python3 draw.py build/layout/cell.gds

built: layout
	signoff sim drawn.toml law --corner tt

unbuilt:
	signoff sim drawn.toml law --corner tt

late:
	signoff run drawn.toml
	python3 draw.py build/layout/cell.gds

plain:
	signoff sim plain.toml law --corner tt

nested:
	signoff sim nested.toml law --corner tt

looped:
	for corner in tt ff; do signoff sim nested.toml law --corner $$corner || exit 1; done

missing:
	signoff sim nowhere.toml law --corner tt

garbled:
	signoff run garbled.toml
