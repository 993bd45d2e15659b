from blocks import (tripler
