* deck whose include is missing
.include $ROOT/tests/cases/model/absent.inc
.end
