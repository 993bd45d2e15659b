from ...blocks import tripler
