import unittest

from benches import loop_gains


class Gains(unittest.TestCase):
    def test_pairs_in_order(self):
        self.assertEqual(loop_gains.parse_gains("4:11, 5:12"), [(4, 11), (5, 12)])

    def test_register_fields_not_swapped(self):
        self.assertEqual(loop_gains.register_value(4, 11), 0xB4)
        self.assertEqual(loop_gains.register_value(11, 4), 0x4B)

    def test_garbled_gains_fail(self):
        for text in ("", "4", "4:11:2", "a:11", "4:16", "-1:3", "4;11"):
            with self.assertRaises(ValueError, msg=text):
                loop_gains.parse_gains(text)


if __name__ == "__main__":
    unittest.main()
