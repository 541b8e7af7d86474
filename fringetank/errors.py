class ParameterError(ValueError):
    """A generator parameter that breaks a design rule or a model limit."""

    def __init__(self, rule, message):
        self.rule = rule
        super().__init__(f"{rule}: {message}")
