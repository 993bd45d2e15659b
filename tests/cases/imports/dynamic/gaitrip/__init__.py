import importlib

tripler = importlib.import_module("blocks.tripler")
