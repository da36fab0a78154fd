.model seq d_cosim sim_args=["$ROOT/build/x.vvp"]
