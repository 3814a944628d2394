class InputError(Exception):
    def __init__(self, path, key, message):
        self.path = str(path)
        self.key = key
        self.message = message
        super().__init__(f"{self.path}: {key}: {message}")
