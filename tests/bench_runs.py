# Figures of signoff sim runs

from plumb.posts import read_values


def post_figures(folder):
    """Every figure that the bench post printed into the post.log of one run folder."""
    return {name: value for name, (value,) in read_values(folder / "post.log", []).items()}
