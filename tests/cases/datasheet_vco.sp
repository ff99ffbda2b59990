* datasheet test deck holding the divide-by-2 through an include
.include $ROOT/tests/cases/datasheet_fixture.spice
.end
