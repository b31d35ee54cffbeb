class BidexError(Exception):
    """A stop with a message that names the cell, the file or the deck."""


class KitError(BidexError):
    pass


class NetlistError(BidexError):
    pass


class LibertyError(BidexError):
    pass


class DeckError(BidexError):
    def __init__(self, message, deck=None):
        super().__init__(message)
        self.deck = deck


class MeasureError(BidexError):
    pass
