# Terminal-voltage test inputs

These netlists and the table are written for tests/test_terminal_voltage.py as they stand. The tests write their other tables from code, so that each value sits exactly where the case needs it.

| File | Contents |
|---|---|
| nested.cir | a stacked NMOS pair in a cell inside a stage cell, with a continuation line, spaces around = and an inline comment |
| two.cir | two NMOS devices on separate nodes, for picking the worst in both orders |
| unparsed.cir | a stage with a bipolar line, which the flattener must refuse |
| garbled.txt | a table with one value that is not a number, which the reader must refuse |
