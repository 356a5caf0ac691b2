* a trim table in trim/codes.sp form, for tests/test_model.py
.param trim_code = {corner_index == 0 ? 3 : corner_index == 1 ? 1 : corner_index == 2 ? 4 : corner_index == 3 ? 1 : 5}
