import os, shutil, sys
d = os.environ["SIGNOFF_DIR"]
with open(os.path.join(d, "env.txt"), "w") as f:
    for k, v in sorted(os.environ.items()):
        if k.startswith("SIGNOFF"):
            f.write(f"{k}={v}\n")
print("read_noise_uv = 1")
