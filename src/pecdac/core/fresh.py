from pathlib import Path


class StaleInput(ValueError):
    """An input that is missing or older than a file it was made from."""


def require(product, sources, remedy):
    """Refuses a product that is missing or older than any of its sources, naming both in one line."""
    product = Path(product)
    if not product.is_file():
        raise StaleInput(f"{product} is missing; {remedy}")
    for source in map(Path, sources):
        if not source.is_file():
            raise StaleInput(f"{source} is missing, and {product} was made from it")
        if source.stat().st_mtime > product.stat().st_mtime:
            raise StaleInput(f"{product} is older than {source}, which it was made from; {remedy}")


def require_all(pairs):
    """require() for each (product, sources, remedy) in turn."""
    for product, sources, remedy in pairs:
        require(product, sources, remedy)
