Testbenches of the logic: the closed-loop cocotb bench on the link model (tb/logic), the Icarus reset test (tb/reset) and the module tests (tb/unit).
