cocotb bench of the logic on the model and the Icarus reset test. Not built yet.
