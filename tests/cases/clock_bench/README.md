# Clock bench test cases

You use these inputs in tests/test_clock_bench.py. They were written by hand.

| File | Use |
|---|---|
| garbled.gds | stands in for one built layout, so that the include writer must fail |
