* netnames test case (written for tests/test_netnames.py): an element the check cannot read
.subckt broken A B
zq A B something
.ends broken
