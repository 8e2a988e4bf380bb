import importlib

from mound.sizing import kits


def load(kit):
    """The sizing data of a kit, as written by python -m mound.sizing."""
    kits.get(kit)
    try:
        return importlib.import_module(f"mound.sizing.data.{kit}").SIZING
    except ModuleNotFoundError:
        raise FileNotFoundError(f"no sizing data for {kit}; run make sizing") from None
