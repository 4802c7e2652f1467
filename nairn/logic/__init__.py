# ----------------------------------------------------------------------------
# logic : cocotb bench and training of the loop logic
# ----------------------------------------------------------------------------
from .runner import LogicError
from .train import train

__all__ = ["LogicError", "train"]
