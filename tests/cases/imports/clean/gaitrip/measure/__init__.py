import blocksworld
from .. import measure
from ..templates import blocks_table
