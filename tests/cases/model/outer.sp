* outer deck of the include test
vsource a 0 1
.include $ROOT/tests/cases/model/inner.inc
* data at $ROOT/data.txt
.end
