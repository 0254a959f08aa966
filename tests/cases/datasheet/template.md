# Trial

Values from @run@.

@rows gain current
@rows model_error failures
@rows offset spread
