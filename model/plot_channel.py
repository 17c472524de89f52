import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

from model import channel

OUTPUT = channel.ROOT / "doc" / "plots" / "channel_loss.png"
CAPTION = "Source: model.channel, ladder S-parameters from channel/long.toml and channel/short.toml (100 Ohm)"


def main():
    freq = np.linspace(10e6, 10e9, 400)
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=110)

    for name, color in (("long", "tab:red"), ("short", "tab:blue")):
        values = channel.parameters(name)
        s = channel.channel_s(values, freq)
        exact = channel.channel_s(values, freq, exact=True)
        victim = channel.PAIRS["victim"]
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(channel._differential(s, victim, victim))),
                  color=color, label=f"{name} Sdd21")
        axes.plot(freq / 1e9, 20 * np.log10(np.abs(channel._differential(exact, victim, victim))),
                  color=color, linestyle=":", linewidth=1, label=f"{name} Sdd21, distributed line")
        crosstalk = 20 * np.log10(np.abs(channel._differential(s, victim, channel.PAIRS[1])))
        axes.plot(freq / 1e9, crosstalk, color=color, linestyle="--", label=f"{name} FEXT, each aggressor")

    axes.axvline(channel.F_REFERENCE / 1e9, color="grey", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB")
    axes.set_ylim(-70, 2)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, loc="lower left")
    figure.text(0.01, 0.01, CAPTION, fontsize=5.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(OUTPUT)


if __name__ == "__main__":
    main()
