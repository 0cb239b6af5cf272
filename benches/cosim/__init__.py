# Cocotb benches of the lane logic

from .runner import compile_rtl, run_cases, train, train_many

__all__ = ["compile_rtl", "run_cases", "train", "train_many"]
