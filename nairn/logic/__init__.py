# ----------------------------------------------------------------------------
# logic : cocotb bench and training of the loop logic
# ----------------------------------------------------------------------------
from .runner import LogicError
from .train import train
from .wake import wake

__all__ = ["LogicError", "train", "wake"]
