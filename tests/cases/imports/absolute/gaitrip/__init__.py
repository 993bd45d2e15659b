import os
import blocks.tripler.design
